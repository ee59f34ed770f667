* Hamcap rise: whole circuit from zero until both rails have settled

* VIN and VDD ramp up in 50 ns with every node at zero, the auxiliary rails
* come up on the clock, and EN rises at 1 us. The loads are on from the
* start. The run must end with both rails settled, or the measurement fails.

.param vdd=1.0 vdd_logic=1.2 load=1

* Trap integration at a 1 ns largest step lets the sequencer's flip-flops
* miss clock edges, and a truncation tolerance of 20 stops the solver on an
* isolated-well diode, so the decks run gear at its default tolerance.
.option method=gear

* solver as in benches/pump.sp
.option klu abstol=1e-10

.param stop_time=7u tmax=1n
Vstop stop_time 0 {stop_time}
Vtmax tmax 0 {tmax}

.include $ROOT/build/cells/phase_sequencer.sp
.include $ROOT/cells/core.sp
.include $ROOT/cells/hamcap.sp

* supplies ramp up in 50 ns, each through its source resistance
Vvin vin_source 0 pwl(0 0 50n {vdd})
Rvin vin_source vin 0.2
Vvdd vdd_source 0 pwl(0 0 50n {vdd_logic})
Rvdd vdd_source vdd 0.5

* 10 MHz clock through 50 ohm with 1 ns edges, enable at 1 us
Vclk clk_source 0 pulse(0 {vdd_logic} 20n 1n 1n 49n 100n)
Rclk clk_source clk 50
Ven en_source 0 pwl(0 0 1u 0 1.001u {vdd_logic})
Ren en_source en 1k
Vtest test_source 0 0
Rtest test_source test 1k

X1 vin vdd 0 clk en test vgh vgl vgh_sense vgl_sense hamcap

* the core's own connections to the rails, through ammeters
Vcore_gh vgh vgh_sense 0
Vcore_gl vgl_sense vgl 0

* loads with a 0.3 V knee, never pushing a rail past ground
Vload_gh vgh vgh_load 0
Bload_gh vgh_load 0 I = {200u*load} * min(1, max(0, v(vgh_load))/0.3)
Vload_gl vgl_load vgl 0
Bload_gl 0 vgl_load I = {100u*load} * min(1, max(0, -v(vgl_load))/0.3)

.save v(vgh) v(vgl) v(en) v(vin)
.save v(x1.a1) v(x1.b1) v(x1.a2) v(x1.b2)
.save v(x1.xcore.gate_1) v(x1.xcore.gate_2) v(x1.xcore.gate_3) v(x1.xcore.gate_4) v(x1.xcore.gate_5)
.save v(x1.xcore.gate_6) v(x1.xcore.gate_7) v(x1.xcore.gate_8) v(x1.xcore.gate_9)
.save v(x1.xcore.well_1) v(x1.xcore.well_2) v(x1.xcore.well_3) v(x1.xcore.well_4)
.save v(x1.xcore.well_6) v(x1.xcore.well_7) v(x1.xcore.well_9)

.control
set num_threads=1

* same largest step as the pump deck
let stop = @vstop[dc]
let largest = @vtmax[dc]
tran 0.2n $&stop 0 $&largest uic
rusage totaltime

* table for hamcap/measure.py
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
let en = v(en)
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata rise.dat vgh vgl en s1_d s1_g s1_s s1_w s2_d s2_g s2_s s2_w s3_d s3_g s3_s s3_w s4_d s4_g s4_s s4_w s5_d s5_g s5_s s5_w s6_d s6_g s6_s s6_w s7_d s7_g s7_s s7_w s8_d s8_g s8_s s8_w s9_d s9_g s9_s s9_w
.endc
.end
