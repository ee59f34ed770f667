* S3 on its floating driver, b1 to VSS, in a stand-in of the charge loop

* a1 comes from a PWL source through 2 ohm (VIN, 3 VIN - 0.4 V, VIN, 0),
* C1 is the 200 pF array and b1 has a transfer load of 200 ohm to a PWL
* source at its transfer levels (2 VIN, -VIN), so S3 carries a deficit at
* every charge phase. The rails are not in this bench: VBST and VNEG are
* sources through a resistor into their reservoirs. The phases are PWL
* sources through a kit resistor with 1 ns edges at 10 MHz, enabled at
* 400 ns.

.param vin={vdd} vbst={vdd+vdd_logic}
.param ten=400n

* supplies
Vvin vin_s 0 pwl(0 0 50n {vin})
Rvin vin_s vin 0.2
Vvdd vdd_s 0 pwl(0 0 50n {vdd_logic})
Rvdd vdd_s vdd 0.5

* rails through their source resistance into their reservoirs; the cell
* has its own VBST source so that its charge can be told from the shifters'
Vbst vbst_s 0 pwl(0 0 50n 0 250n {vbst})
XRbst vbst_s vbst 0 rsil w=4u l=3u
XCbst vbst 0 cap_cmim w=115.5u l=115.5u
Vbstc vbstc_s 0 pwl(0 0 50n 0 250n {vbst})
XRbstc vbstc_s vbstc 0 rsil w=4u l=3u
XCbstc vbstc 0 cap_cmim w=81.6u l=81.6u
Vndd vndd_s 0 pwl(0 0 50n 0 250n {-vdd_logic})
XRndd vndd_s vndd 0 rsil w=2u l=6u
XCndd 0 vndd cap_cmim w=81.6u l=81.6u
Vneg vneg_s 0 pwl(0 0 50n 0 250n {-vbst})
XRneg vneg_s vneg 0 rsil w=2u l=3u
XCneg 0 vneg cap_cmim w=81.6u l=81.6u
Vnegc vnegc_s 0 pwl(0 0 50n 0 250n {-vbst})
XRnegc vnegc_s vnegc 0 rsil w=2u l=3u
XCnegc 0 vnegc cap_cmim w=81.6u l=81.6u

* phases, 200 ns pattern: charge, step-up, charge, inverse
.param h={vdd_logic}
Vchg chg_s 0 pwl(0 0 0.5n 0 1.5n {h} 4.5n {h} 46.5n {h} 47.5n 0 100.5n 0 101.5n {h} 146.5n {h} 147.5n 0 200.5n 0 201.5n {h} 204.5n {h} r=4.5n td={ten})
Vlate late_s 0 pwl(0 0 4.5n 0 5.5n {h} 45.5n {h} 46.5n 0 104.5n 0 105.5n {h} 145.5n {h} 146.5n 0 204.5n 0 r=4.5n td={ten})
Vinvl invl_s 0 pwl(0 0 4.5n 0 154n 0 155n {h} 196n {h} 197n 0 204.5n 0 r=4.5n td={ten})
XRchg chg_s chg 0 rppd w=1u l=4u
XRlate late_s late 0 rppd w=1u l=4u
XRinvl invl_s invl 0 rppd w=1u l=4u

* VBST copies and the refresh shifter, VDD to VNDD to VNEG
XHchg chg chg_h chg_hb vdd vbst 0 shift_high lpmos=0.45u lnmos=0.45u
XHlate late late_h late_hb vdd vbst 0 shift_high lpmos=0.45u lnmos=0.45u
XLndd late ref_ndd ref_nddb vdd vndd 0 shift_low
XLneg ref_ndd ref_nddb ref_neg ref_negb vneg 0 shift_neg

* stand-in loop
Va1 a1_s 0 pwl(0 0 400n 0 404.5n {vin} 453n {vin} 454n {3*vin-0.4} 503.5n {3*vin-0.4} 504.5n {vin} 553n {vin} 554n 0 603.5n 0 604.5n {vin} r=404.5n)
Vb1t b1t_s 0 pwl(0 0 404.5n 0 453n 0 454n {2*vin} 503.5n {2*vin} 504.5n 0 553n 0 554n {-vin} 603.5n {-vin} 604.5n 0 r=404.5n)
XRa1 a1_s a1 0 rsil w=20u l=6u
XRb1t b1t_s b1 0 rppd w=4u l=3.2u
XC1 a1 b1 0 cap_array
XWa1 a1 0 cparasitic c=1p

* switch under test
XS3 b1 0 w3 g3 chg_h late_h floor ref_neg vnegc vin vbstc 0 switch_float

* well floor enable, loaded with S4's follower as in the core
XF34 chg invl floor vdd 0 floor_gate
XS4F 0 floor 0 0 sg13_hv_nmos w=80u l=0.45u ng=16

.control
set num_threads=1
option method=trap chgtol=1e-15 trtol=7
tran 0.1n 1.2u 0 0.5n uic

* last pattern from 1000 ns: charge after an inverse, step-up, charge
* after a step-up, inverse

* closed Vgs at the end of each charge phase, source at VSS
meas tran s3_vgs_after_inv_v find v(g3) at=1045n
meas tran s3_vgs_after_up_v find v(g3) at=1145n

* shortfall of the closed Vgs from its rail's VB
let vb_rail = -v(vnegc)
meas tran vb_rail_inv find vb_rail at=1045n
meas tran vb_rail_up find vb_rail at=1145n
let s3_vgs_short_after_inv_v = vb_rail_inv + s3_vgs_after_inv_v
let s3_vgs_short_after_up_v = vb_rail_up + s3_vgs_after_up_v

* bootstrap droop over a closing, before the tie and refresh
let vb3 = v(w3)-v(xs3.f)
meas tran vb_before_up find vb3 at=1100n
meas tran vb_min_up min vb3 from=1100n to=1105n
let s3_droop_after_up_v = vb_before_up-vb_min_up
meas tran vb_before_inv find vb3 at=1000n
meas tran vb_min_inv min vb3 from=1000n to=1005n
let s3_droop_after_inv_v = vb_before_inv-vb_min_inv
meas tran s3_vb_end_v find vb3 at=1145n

* well against VSS at the end of the late tie and of the inverse
meas tran s3_well_tie_v find v(w3) at=1145n
meas tran s3_well_tie_inv_v find v(w3) at=1195n

* well below either terminal at any time
let wb = v(w3)-v(b1)
meas tran wb_b1 min wb from=1000n to=1200n
meas tran wb_0 min v(w3) from=1000n to=1200n
let s3_well_below_v = -((wb_b1 lt wb_0)*wb_b1 + (wb_b1 ge wb_0)*wb_0)

* lowest well level over one whole pattern, from just before the
* opening after an inverse
meas tran w_lowest min v(w3) from=995n to=1195n
let s3_well_min_v = w_lowest

* open gate against the well, from 5 ns after each opening
let gw = abs(v(g3)-v(w3))
meas tran og_up max gw from=1052n to=1100n
meas tran og_inv max gw from=1152n to=1200n
let s3_open_gate_v = (og_up gt og_inv)*og_up + (og_up le og_inv)*og_inv

* opening time after the charge phase ends (chg at half swing, 1147 ns)
meas tran t_open when gw=0.1 fall=1 from=1147n
let s3_open_ns = (t_open-1147e-9)*1e9

* every switch open while the phases are held low from power-up
meas tran s3_idle_gate_v max gw from=300n to=400n

* charge per closing from the cell's own VBST and VNEG (two closings
* in the pattern)
meas tran q_bst integ i(Vbstc) from=1000n to=1200n
meas tran q_neg integ i(Vnegc) from=1000n to=1200n
let s3_vbst_closing_pc = -q_bst*0.5e12
let s3_vneg_closing_pc = q_neg*0.5e12

* largest voltage between two terminals of every device
define mx(a, b) (a + b + abs(a - b)) / 2
define pairmax(d, g, s, b) vecmax(mx(mx(mx(abs(d - g), abs(d - s)), mx(abs(d - b), abs(g - s))), mx(abs(g - b), abs(s - b))))
let stress_s3_v = 0
let stress_s3_v = mx(stress_s3_v, pairmax(v(w3), 0, v(b1), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(w3), v(b1), 0, v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(b1), v(g3), 0, v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.kick_b), v(chg_h), v(vbstc), v(vbstc)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.kick_b), v(chg_h), 0, 0))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.kick), v(xs3.xd.kick_b), v(vbstc), v(vbstc)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.kick), v(xs3.xd.kick_b), 0, 0))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.in), v(xs3.xd.in_b), v(xs3.f), v(xs3.f)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.in_b), v(xs3.xd.in), v(w3), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.in_b), v(xs3.xd.in), v(xs3.f), v(xs3.f)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.in), v(xs3.xd.in_b), v(xs3.xd.xl.store), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.xl.store), v(xs3.xd.xl.open_b), v(w3), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.xl.open_b), v(xs3.xd.in_b), v(w3), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.xl.open_b), v(xs3.xd.in_b), v(xs3.f), v(xs3.f)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.in), v(w3), v(xs3.f), v(xs3.f)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.a), v(xs3.xd.in), v(w3), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.a), v(xs3.xd.in), v(xs3.f), v(xs3.f)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.b), v(xs3.xd.a), v(w3), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.b), v(xs3.xd.a), v(xs3.f), v(xs3.f)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(g3), v(xs3.xd.b), v(w3), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(g3), v(xs3.xd.b), v(xs3.f), v(xs3.f)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.open_p), v(xs3.xd.in), v(w3), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.opening), v(g3), v(xs3.xd.open_p), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.opening), v(xs3.xd.in), v(xs3.f), v(xs3.f)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.xd.opening), v(g3), v(xs3.f), v(xs3.f)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.open_b), v(xs3.xd.opening), v(w3), v(w3)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.open_b), v(xs3.xd.opening), v(xs3.f), v(xs3.f)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.f), v(ref_neg), v(vnegc), v(vnegc)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.tie_b), v(late_h), v(vbstc), v(vbstc)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.tie_b), v(late_h), 0, 0))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.tie_on), v(xs3.tie_b), v(vbstc), v(vbstc)))
let stress_s3_v = mx(stress_s3_v, pairmax(v(xs3.tie_on), v(xs3.tie_b), 0, 0))
let stress_s3_v = mx(stress_s3_v, pairmax(v(w3), v(xs3.tie_on), 0, 0))
let stress_s3_v = mx(stress_s3_v, pairmax(v(vin), v(floor), v(w3), 0))
let stress_shift_v = 0
let stress_shift_v = mx(stress_shift_v, pairmax(v(xlndd.in_b), v(late), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xlndd.in_b), v(late), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xlndd.x_b), v(late), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xlndd.x), v(xlndd.in_b), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xlndd.x_b), v(xlndd.x), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xlndd.x), v(xlndd.x_b), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_ndd), v(xlndd.x_b), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_ndd), v(xlndd.x_b), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_nddb), v(xlndd.x), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_nddb), v(xlndd.x), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xlneg.x_b), v(ref_ndd), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xlneg.x), v(ref_nddb), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xlneg.x_b), v(xlneg.x), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xlneg.x), v(xlneg.x_b), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_neg), v(xlneg.x_b), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_neg), v(xlneg.x_b), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_negb), v(xlneg.x), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_negb), v(xlneg.x), v(vneg), v(vneg)))
print s3_vgs_after_inv_v s3_vgs_after_up_v s3_vgs_short_after_inv_v s3_vgs_short_after_up_v s3_droop_after_inv_v s3_droop_after_up_v s3_vb_end_v
print s3_well_tie_v s3_well_tie_inv_v s3_well_below_v s3_well_min_v s3_open_gate_v s3_idle_gate_v
print s3_open_ns s3_vbst_closing_pc s3_vneg_closing_pc stress_s3_v stress_shift_v
.endc
.end
