* Hamcap pump: whole circuit from an estimated settled state

* The run starts from an operating point with the supplies up and EN low,
* in which the outputs, the flying capacitors, the auxiliary rails and the
* drivers' floating supplies are held at levels that the ideal pump gives.
* Every latch and switch gate then starts in a state that agrees with those
* levels. The run lasts until both rails have settled. The ramp from zero is
* benches/rise.sp. At load 0 the run also writes every node and the expanded
* netlist for the stress figure over all transistors of the core.

.param vdd=1.0 vdd_logic=1.2 load=1

* Trap integration at a 1 ns largest step lets the sequencer's flip-flops
* miss clock edges, and a truncation tolerance of 20 stops the solver on an
* isolated-well diode, so the decks run gear at its default tolerance.
.option method=gear

* With the default sparse solver the bandgap's npn stopped the run at
* 0.13 to 3.1 us at several corners and samples, and at the first transfer
* the current through the VGL clamp's ammeter failed to converge at an
* absolute tolerance of 1 pA. KLU at 0.1 nA ran through both.
* At -40 C the shifters' and latches' inner nodes have no DC path to speak
* of, and the operating point failed on a singular matrix; 1 Tohm from every
* node to ground lets it converge and draws at most a few pA.
.option klu abstol=1e-10 rshunt=1e12

* starting levels, ideal pump at 5 MHz refresh with 180 pF flying capacitors
* and the budgeted switch resistances: 2.9 kohm seen from VGH, 3.5 kohm from VGL
.param vgh_start={3*vdd - load*200u*2.9k}
.param vgl_start={-2*vdd + load*100u*3.5k}
.param vbst_start={vdd + vdd_logic - 0.05}
.param vndd_start={0.05 - vdd_logic}
.param vneg_start={0.1 - vbst_start}

* run length: the rails start within about 60 mV and settle with a time
* constant near 0.4 us, then two windows of 0.4 us are measured
.param stop_time=3.2u tmax=1n
Vstop stop_time 0 {stop_time}
Vtmax tmax 0 {tmax}

.include $ROOT/build/cells/phase_sequencer.sp
.include $ROOT/cells/core.sp
.include $ROOT/cells/hamcap.sp

* supplies, each through its source resistance
Vvin vin_source 0 {vdd}
Rvin vin_source vin 0.2
Vvdd vdd_source 0 {vdd_logic}
Rvdd vdd_source vdd 0.5

* 10 MHz clock through 50 ohm with 1 ns edges, enable at 100 ns
Vclk clk_source 0 pulse(0 {vdd_logic} 20n 1n 1n 49n 100n)
Rclk clk_source clk 50
Ven en_source 0 pwl(0 0 100n 0 101n {vdd_logic})
Ren en_source en 1k
Vtest test_source 0 0
Rtest test_source test 1k

X1 vin vdd 0 clk en test vgh vgl vgh_sense vgl_sense hamcap

* levels held in the operating point
* The flying capacitors are held as in a charge phase. Each floating supply
* sits at its rail below the well's level in that phase (VIN for S1, S2 and
* S6, ground for the others). The wells are held too, because a selector
* cannot pull a well whose terminals are both within a threshold of it, and
* left free the operating point put S9's well 0.3 V below ground.
.ic v(vgh)={vgh_start} v(vgl)={vgl_start}
.ic v(x1.a1)={vdd} v(x1.b1)=0 v(x1.a2)={vdd} v(x1.b2)=0
.ic v(x1.vbst)={vbst_start} v(x1.vndd)={vndd_start} v(x1.vneg)={vneg_start}
.ic v(x1.vg9)=-3.2
.ic v(x1.xcore.xs1.f)={vndd_start} v(x1.xcore.xs2.f)={vndd_start}
.ic v(x1.xcore.xs3.f)={vneg_start} v(x1.xcore.xs4.f)={vneg_start}
.ic v(x1.xcore.xs6.f)={vdd - 3.2} v(x1.xcore.xs9.f)=-3.2
.ic v(x1.xcore.well_1)={vdd} v(x1.xcore.well_2)={vdd} v(x1.xcore.well_6)={vdd}
.ic v(x1.xcore.well_3)=0 v(x1.xcore.well_4)=0 v(x1.xcore.well_9)=0
.ic v(x1.xcore.well_7)={vgh_start}

* the core's own connections to the rails, through ammeters
Vcore_gh vgh vgh_sense 0
Vcore_gl vgl_sense vgl 0

* loads with a 0.3 V knee, never pushing a rail past ground
Vload_gh vgh vgh_load 0
Bload_gh vgh_load 0 I = {200u*load} * min(1, max(0, v(vgh_load))/0.3)
Vload_gl vgl_load vgl 0
Bload_gl 0 vgl_load I = {100u*load} * min(1, max(0, -v(vgl_load))/0.3)


* stress run: every node is saved
.if (load == 0)
Vstress stress_node 0 1
.save allv
.else
Vstress stress_node 0 0
.endif

.save v(stress_node) v(vgh) v(vgl) v(vin) v(vdd) i(Vvin) i(Vvdd) i(Vload_gh) i(Vload_gl) i(Vcore_gh) i(Vcore_gl)
.save v(x1.a1) v(x1.b1) v(x1.a2) v(x1.b2)
.save v(x1.xcore.gate_1) v(x1.xcore.gate_2) v(x1.xcore.gate_3) v(x1.xcore.gate_4) v(x1.xcore.gate_5)
.save v(x1.xcore.gate_6) v(x1.xcore.gate_7) v(x1.xcore.gate_8) v(x1.xcore.gate_9)
.save v(x1.xcore.well_1) v(x1.xcore.well_2) v(x1.xcore.well_3) v(x1.xcore.well_4)
.save v(x1.xcore.well_6) v(x1.xcore.well_7) v(x1.xcore.well_9)

.control
set num_threads=1
let listing_wanted = @vstress[dc]
if listing_wanted > 0.5
  listing e > devices.txt
end

* The largest step is 1 ns. Halving it moved no figure by more than the
* bound recorded in the design notes.
let stop = @vstop[dc]
let start = stop - 0.81u
let largest = @vtmax[dc]
tran 0.2n $&stop $&start $&largest
rusage totaltime

* lowest well level of the switches that carry negative voltages, over
* both windows
meas tran w3_lowest min v(x1.xcore.well_3)
meas tran w4_lowest min v(x1.xcore.well_4)
meas tran w6_lowest min v(x1.xcore.well_6)
meas tran w9_lowest min v(x1.xcore.well_9)
let s3_well_min_v = w3_lowest
let s4_well_min_v = w4_lowest
let s6_well_min_v = w6_lowest
let s9_well_min_v = w9_lowest
print s3_well_min_v s4_well_min_v s6_well_min_v s9_well_min_v

let stress_run = v(stress_node)
if stress_run[0] > 0.5
  write nodes.raw
end

* table for hamcap/measure.py
let i_vin = -i(Vvin)
let i_vdd = -i(Vvdd)
let i_gh = i(Vload_gh)
let i_gl = i(Vload_gl)
let i_core_gh = i(Vcore_gh)
let i_core_gl = i(Vcore_gl)
let zero = 0 * time
let s1_d = v(x1.a1)
let s1_g = v(x1.xcore.gate_1)
let s1_s = v(vin)
let s1_w = v(x1.xcore.well_1)
let s2_d = v(x1.a2)
let s2_g = v(x1.xcore.gate_2)
let s2_s = v(vin)
let s2_w = v(x1.xcore.well_2)
let s3_d = v(x1.b1)
let s3_g = v(x1.xcore.gate_3)
let s3_s = zero
let s3_w = v(x1.xcore.well_3)
let s4_d = v(x1.b2)
let s4_g = v(x1.xcore.gate_4)
let s4_s = zero
let s4_w = v(x1.xcore.well_4)
let s5_d = v(x1.b2)
let s5_g = v(x1.xcore.gate_5)
let s5_s = v(vin)
let s5_w = v(vin)
let s6_d = v(x1.a2)
let s6_g = v(x1.xcore.gate_6)
let s6_s = v(x1.b1)
let s6_w = v(x1.xcore.well_6)
let s7_d = v(x1.a1)
let s7_g = v(x1.xcore.gate_7)
let s7_s = v(vgh)
let s7_w = v(x1.xcore.well_7)
let s8_d = v(x1.a1)
let s8_g = v(x1.xcore.gate_8)
let s8_s = zero
let s8_w = zero
let s9_d = v(x1.b2)
let s9_g = v(x1.xcore.gate_9)
let s9_s = v(vgl)
let s9_w = v(x1.xcore.well_9)
let vgh = v(vgh)
let vgl = v(vgl)
let vin = v(vin)
let vdd = v(vdd)
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata pump.dat vgh vgl vin vdd i_vin i_vdd i_gh i_gl i_core_gh i_core_gl stress_run s1_d s1_g s1_s s1_w s2_d s2_g s2_s s2_w s3_d s3_g s3_s s3_w s4_d s4_g s4_s s4_w s5_d s5_g s5_s s5_w s6_d s6_g s6_s s6_w s7_d s7_g s7_s s7_w s8_d s8_g s8_s s8_w s9_d s9_g s9_s s9_w
.endc
.end
