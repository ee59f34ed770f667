* Core: S1 closed by its own driver, a1 to VIN through the whole drawn core

.param vdd=1.0 vdd_logic=1.2
.param vbst={vdd+vdd_logic-0.15}
.param vgh={3*vdd-0.2}
.param vgl={-2*vdd+0.1}
.param vg9=-3.2
.option method=gear

* Rails from sources through about 10 ohm of rppd and a 20 pF reservoir.
* VBST, VNDD, VNEG, VG9, VGH and VGL stand in for the boost, VNDD, negative
* and VG9 rails and the pump outputs, which are not in this bench. The
* negative rails come up over 400 ns, as at power-up, while the late phase
* holds every well on its tie and every bootstrap capacitor on its refresh.
Vvdd vdd_source 0 {vdd_logic}
XRvdd vdd_source vdd 0 rppd w=20u l=0.5u
XCvdd vdd 0 cap_cmim w=115u l=115u
Vvin vin_source 0 {vdd}
XRvin vin_source vin 0 rppd w=40u l=0.5u
XCvin vin 0 cap_cmim w=115u l=115u
Vbst vbst_source 0 {vbst}
XRbst vbst_source vbst 0 rppd w=20u l=0.5u
XCbst vbst 0 cap_cmim w=115u l=115u
Vndd vndd_source 0 pwl(0 0 400n {-vdd_logic})
XRndd vndd_source vndd 0 rppd w=20u l=0.5u
XCndd vndd 0 cap_cmim w=115u l=115u
Vneg vneg_source 0 pwl(0 0 400n {-vbst})
XRneg vneg_source vneg 0 rppd w=20u l=0.5u
XCneg vneg 0 cap_cmim w=115u l=115u
Vg9 vg9_source 0 pwl(0 0 400n {vg9})
XRg9 vg9_source vg9 0 rppd w=20u l=0.5u
XCg9 vg9 0 cap_cmim w=115u l=115u
Vvgh vgh_source 0 {vgh}
XRvgh vgh_source vgh 0 rppd w=20u l=0.5u
XCvgh vgh 0 cap_cmim w=115u l=115u
Vvgl vgl_source 0 pwl(0 0 400n {vgl})
XRvgl vgl_source vgl 0 rppd w=20u l=0.5u
XCvgl vgl 0 cap_cmim w=115u l=115u

* The extraction carries no device for an isolated p-well, so the junctions
* of the wells whose two sides are both ports are put back here, one for
* each pair of ports at the schematic's total area. The wells on inner nets
* are left out.
XISOndd vndd 0 0 isolbox w=20u l=24.4u
XISOneg vneg 0 0 isolbox w=20u l=24.4u
XISOg9 vg9 0 0 isolbox w=16u l=23u
XISOvin vin vbst 0 isolbox w=14u l=20u
XISO5 vndd vin 0 isolbox w=30u l=12u

* Phases at VDD level through about 60 ohm of rppd with 1 ns edges. LATE
* ties the wells and refreshes from 1 ns to 500 ns, CHG closes S1, S2, S3
* and S4 at 510 ns, and LATE comes back at 515 ns, late in the charge phase
* as in the pump. Without it the closing gate charge lifted the floating
* well and F together by 0.3 V and S1 closed on -1.73 V (schematic, tt).
* UP, INV, INVL and TIE6 stay low, so S5 to S9 stay open.
Vchg chg_source 0 pwl(0 0 510n 0 511n {vdd_logic})
XRchg chg_source chg 0 rppd w=10u l=2u
Vlate late_source 0 pwl(0 0 1n {vdd_logic} 500n {vdd_logic} 501n 0 515n 0 516n {vdd_logic})
XRlate late_source late 0 rppd w=10u l=2u
Vup up_source 0 0
XRup up_source up 0 rppd w=10u l=2u
Vinv inv_source 0 0
XRinv inv_source inv 0 rppd w=10u l=2u
Vinvl invl_source 0 0
XRinvl invl_source invl 0 rppd w=10u l=2u
Vtie6 tie6_source 0 0
XRtie6 tie6_source tie6 0 rppd w=10u l=2u

* a1 loaded by about 100 ohm of rppd to ground, current read in Va1m
XRa1 a1 a1_meter 0 rppd w=3u l=1u
Va1m a1_meter 0 0

* the other flying nodes held by about 1 kohm of rppd to ground
XRa2 a2 0 0 rppd w=1u l=3.3u
XRb1 b1 0 0 rppd w=1u l=3.3u
XRb2 b2 0 0 rppd w=1u l=3.3u

XDUT chg late up inv invl tie6 vgh vgh vgl vgl a1 b1 a2 b2 vin vdd vbst vndd vneg vg9 0 core

.control
set num_threads=1
tran 0.2n 600n uic
let s1_ron = (v(vin)-v(a1))/i(Va1m)
let s1_vgs = v(xdut.gate_1)-v(vin)
meas tran s1_ron_ohm find s1_ron at=590n
meas tran s1_vgs_v find s1_vgs at=590n
meas tran s1_well_v find v(xdut.well_1) at=590n
let s1_current = i(Va1m)*1000
meas tran s1_current_ma find s1_current at=590n
.endc
.end
