* Core trial: each switch closed in turn, on-resistance through the drawn block

.param vdd=1.0 vdd_logic=1.2
.param vbst={vdd+vdd_logic-0.15}
.param vgh={3*vdd-0.2}
.option method=gear

* Rails from sources through their source resistance. VBST, VNDD and VGH
* stand in for the boost rail, the VNDD rail and the pump output, which are
* not in this bench, at the levels the pump gives them.
Vvdd vdd_source 0 {vdd_logic}
Rvdd vdd_source vdd 1
Vbst vbst_source 0 {vbst}
Rbst vbst_source vbst 5
Vvin vin_source 0 {vdd}
Rvin vin_source vin 0.1
Vndd vndd_source 0 {-vdd_logic}
Rndd vndd_source vndd 5
Vvgh vgh_source 0 {vgh}
Rvgh vgh_source vgh 10

* The extraction carries no device for an isolated p-well, so the junctions
* of S5's well and of S3's refresh well are put back here across the ports
* that they join. S3's well on F joins only inner nets and is left out.
XISO5 vndd vin 0 isolbox w=30u l=12u
XISO3 vneg 0 0 isolbox w=8u l=8u

* S8 closes from 20 ns to 100 ns: INV through 50 ohm
Vinv inv_source 0 pwl(0 0 20n 0 21n {vdd_logic} 100n {vdd_logic} 101n 0)
Rinv inv_source inv 50

* S7 closes from 120 ns: UP_H and UP_HB at VBST level through 50 ohm
Vup up_source 0 pwl(0 0 120n 0 121n {vbst})
Rup up_source up_h 50
Vupb upb_source 0 pwl(0 {vbst} 120n {vbst} 121n 0)
Rupb upb_source up_hb 50

* S5 closes from 20 ns: ON through 50 ohm
Von on_source 0 pwl(0 0 20n 0 21n {vdd_logic})
Ron on_source on 50

* a1 through 100 ohm: 0.5 V into S8, then 0.2 V above VGH into S7, current
* read in Va1m
Va1 a1_source 0 pwl(0 0.5 102n 0.5 110n {vgh+0.2})
Ra1 a1_source a1_meter 100
Va1m a1_meter a1 0

* 400 um pmos: gate held VDD below ground, A2 loaded by 100 ohm to ground
Vg2 g2_source 0 {-vdd_logic}
Rg2 g2_source g2 50
Ra2 a2 a2_meter 100
Va2m a2_meter 0 0

* S5: b2 loaded by 100 ohm to ground
Rb2 b2 b2_meter 100
Vb2m b2_meter 0 0

* S3 closes at 510 ns on its floating driver. The bootstrap capacitor
* charges while VNEG comes up over the first 400 ns, with the well tied and
* the refresh on, as at power-up. The refresh lets go at 500 ns, SET3 (VBST
* level) closes the latch at 510 ns and F is refreshed again from 515 ns.
* Each control comes through about 60 ohm of rppd with 1 ns edges, REFRESH3
* at VNEG level. FLOOR3 stays low, as through a charge phase.
Vset3 set3_source 0 pwl(0 0 510n 0 511n {vbst})
XRset3 set3_source set3 0 rppd w=10u l=2u
Vtie3 tie3_source 0 pwl(0 0 1n {vbst})
XRtie3 tie3_source tie3 0 rppd w=10u l=2u
Vfloor3 floor3_source 0 0
XRfloor3 floor3_source floor3 0 rppd w=10u l=2u
Vref3 ref3_source 0 pwl(0 0 500n 0 501n {-vbst} 515n {-vbst} 516n 0)
XRref3 ref3_source refresh3 0 rppd w=10u l=2u

* VNEG stands in for the negative rail, which is not in this bench: a source
* through about 10 ohm of rppd and a 20 pF reservoir. It comes up over
* 400 ns. With 80 ns the bootstrap capacitor pulled the well 0.18 V below
* ground (ff_hot), and the runs at ss_hot and ff_hot stopped on a time step
* too small.
Vneg vneg_source 0 pwl(0 0 400n {-vbst})
XRneg vneg_source vneg 0 rppd w=20u l=0.5u
XCneg vneg 0 cap_cmim w=115u l=115u

* b1 from 0.5 V through about 50 ohm of rppd, current read in Vb1m
Vb1 b1_source 0 0.5
XRb1 b1_source b1_meter 0 rppd w=10u l=1.6u
Vb1m b1_meter b1 0

* coupling pair into the latch that the trial leaves out
Rk k 0 1meg
Rkb kb 0 1meg

* isolated nmos left open, its gate held low
Rqa qa 0 1meg
Rqb qb 0 1meg
Rqg qg 0 1k

XDUT inv on up_h up_hb a1 a2 b2 g2 qa qb qg k kb b1 set3 tie3 floor3 refresh3
+ vgh vin vdd vndd vneg vbst 0 core_trial

.control
set num_threads=1
tran 0.1n 600n uic
let s8_ron = v(a1)/i(Va1m)
let s2_ron = (v(vin)-v(a2))/i(Va2m)
let s5_ron = (v(vin)-v(b2))/i(Vb2m)
let s7_ron = (v(a1)-v(vgh))/i(Va1m)
let s7_vgs = v(xdut.gate_7)-v(a1)
let s3_ron = v(b1)/i(Vb1m)
let s3_vgs = v(xdut.gate_3)-v(b1)
meas tran s8_ron_ohm find s8_ron at=90n
meas tran s8_gate_v find v(xdut.gate_8) at=90n
meas tran s2_ron_ohm find s2_ron at=90n
meas tran s5_ron_ohm find s5_ron at=90n
meas tran s5_gate_v find v(xdut.gate_5) at=90n
meas tran s7_ron_ohm find s7_ron at=195n
meas tran s7_vgs_v find s7_vgs at=195n
meas tran s7_well_v find v(xdut.well_7) at=195n
meas tran s3_ron_ohm find s3_ron at=595n
meas tran s3_vgs_v find s3_vgs at=595n
meas tran s3_well_v find v(xdut.well_3) at=595n
.endc
.end
