* S6 on its floating driver from VG9, a2 to b1 in both transfers

* The loop of C1, S6 and C2 with the real S2 and S3: the far plates a1
* and b2 come from PWL sources through about 2 ohm, a1 at 3 VIN - 0.4 V in
* the step-up and b2 at -2 VIN + 0.2 V in the inverse, so S6 carries the
* transfer charge of the rated loads. The rails are not in this bench:
* VBST, VNDD, VNEG and VG9 are sources through a resistor into their
* reservoirs. The phases are PWL sources through a kit resistor with 1 ns
* edges at 10 MHz, enabled at 400 ns.

.param vin={vdd} vbst={vdd+vdd_logic} vg9=-3.2
.param ten=400n

* supplies
Vvin vin_s 0 pwl(0 0 50n {vin})
Rvin vin_s vin 0.2
Vvdd vdd_s 0 pwl(0 0 50n {vdd_logic})
Rvdd vdd_s vdd 0.5

* rails through their source resistance into their reservoirs; the cell
* has its own VBST and VG9 sources so that its charge can be told from
* the shifters'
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
Vg9 vg9_s 0 pwl(0 0 50n 0 250n {vg9})
XRg9 vg9_s vg9 0 rsil w=2u l=6u
XCg9 0 vg9 cap_cmim w=81.6u l=81.6u
Vg9c vg9c_s 0 pwl(0 0 50n 0 250n {vg9})
XRg9c vg9c_s vg9c 0 rsil w=2u l=6u
XCg9c 0 vg9c cap_cmim w=129u l=129u

* phases, 200 ns pattern: charge, step-up, charge, inverse
.param h={vdd_logic}
Vchg chg_s 0 pwl(0 0 0.5n 0 1.5n {h} 4.5n {h} 46.5n {h} 47.5n 0 100.5n 0 101.5n {h} 146.5n {h} 147.5n 0 200.5n 0 201.5n {h} 204.5n {h} r=4.5n td={ten})
Vlate late_s 0 pwl(0 0 4.5n 0 5.5n {h} 45.5n {h} 46.5n 0 104.5n 0 105.5n {h} 145.5n {h} 146.5n 0 204.5n 0 r=4.5n td={ten})
Vup up_s 0 pwl(0 0 4.5n 0 50n 0 51n {h} 97n {h} 98n 0 204.5n 0 r=4.5n td={ten})
Vinv inv_s 0 pwl(0 0 4.5n 0 150n 0 151n {h} 197n {h} 198n 0 204.5n 0 r=4.5n td={ten})
Vinvl invl_s 0 pwl(0 0 4.5n 0 154n 0 155n {h} 196n {h} 197n 0 204.5n 0 r=4.5n td={ten})
Vtie6 tie6_s 0 pwl(0 0 0.5n 0 1.5n {h} 4.5n {h} 46.5n {h} 47.5n 0 104.5n 0 105.5n {h} 145.5n {h} 146.5n 0 200.5n 0 201.5n {h} 204.5n {h} r=4.5n td={ten})
XRchg chg_s chg 0 rppd w=1u l=4u
XRlate late_s late 0 rppd w=1u l=4u
XRup up_s up 0 rppd w=1u l=4u
XRinv inv_s inv 0 rppd w=1u l=4u
XRinvl invl_s invl 0 rppd w=1u l=4u
XRtie6 tie6_s tie6 0 rppd w=1u l=4u

* VBST copies and the refresh shifters: late into VNDD and VNEG for S2
* and S3, invl through VNDD and VNEG into VG9 for S6
XHchg chg chg_h chg_hb vdd vbst 0 shift_high lpmos=0.45u lnmos=0.45u
XHlate late late_h late_hb vdd vbst 0 shift_high lpmos=0.45u lnmos=0.45u
XHup up up_h up_hb vdd vbst 0 shift_high lpmos=0.45u lnmos=0.45u
XHinv inv inv_h inv_hb vdd vbst 0 shift_high lpmos=0.45u lnmos=0.45u
XHinvl invl invl_h invl_hb vdd vbst 0 shift_high lpmos=0.45u lnmos=0.45u
XHtie6 tie6 tie6_h tie6_hb vdd vbst 0 shift_high lpmos=0.45u lnmos=0.45u
XLndd late ref_ndd ref_nddb vdd vndd 0 shift_low
XLneg ref_ndd ref_nddb ref_neg ref_negb vneg 0 shift_neg
XIndd invl invl_n invl_nb vdd vndd 0 shift_low
XIneg invl_n invl_nb invl_g invl_gb vneg 0 shift_neg
XIg9 invl_g invl_gb ref_g9 ref_g9b vg9 0 shift_neg wp=12u

* stand-in loop
Va1 a1_s 0 pwl(0 0 400n 0 404.5n {vin} 453n {vin} 454n {3*vin-0.4} 503.5n {3*vin-0.4} 504.5n {vin} 553n {vin} 554n 0 603.5n 0 604.5n {vin} r=404.5n)
Vb2 b2_s 0 pwl(0 0 404.5n 0 453n 0 454n {vin} 503.5n {vin} 504.5n 0 553n 0 554n {-2*vin+0.2} 603.5n {-2*vin+0.2} 604.5n 0 r=404.5n)
XRa1 a1_s a1 0 rsil w=20u l=6u
XRb2 b2_s b2 0 rsil w=20u l=6u
XC1 a1 b1 0 cap_array
XC2 a2 b2 0 cap_array
XWa1 a1 0 cparasitic c=1p
XWa2 a2 0 cparasitic c=1p
XS2 a2 vin w2 g2 chg_h late_h inv_h ref_ndd vndd vbst 0 switch_float_iso

* well floors, as in the core
XF34 chg invl floor_34 vdd 0 floor_gate
XF6 inv 0 floor_6 vdd 0 floor_gate
XS3 b1 0 w3 g3 chg_h late_h floor_34 ref_neg vneg vin vbst 0 switch_float

* switch under test
XS6 a2 b1 w6 g6 up_h inv_h invl_h tie6_hb floor_6 ref_g9 vg9c vin vbstc 0 switch_s6

.control
set num_threads=1
option method=trap chgtol=1e-15 trtol=7
tran 0.1n 2.0u 0 0.5n uic

* last pattern from 1800 ns: charge after an inverse, step-up, charge
* after a step-up, inverse. Eight patterns before it: at ss_hot the
* bootstrap voltage still rose by 65 mV a pattern after four.

* closed Vgs at the end of each transfer, source the higher terminal
let vgs_up = v(g6)-v(a2)
let vgs_inv = v(g6)-v(b1)
meas tran s6_vgs_up_v find vgs_up at=1895n
meas tran s6_vgs_inv_v find vgs_inv at=1995n
meas tran s6_gate_up_v find v(g6) at=1895n
meas tran s6_gate_inv_v find v(g6) at=1995n

* bootstrap droop over each closing
let vb6 = v(w6)-v(xs6.f)
meas tran vb_before_up find vb6 at=1850n
meas tran vb_min_up min vb6 from=1850n to=1895n
let s6_droop_up_v = vb_before_up-vb_min_up
meas tran vb_before_inv find vb6 at=1950n
meas tran vb_min_inv min vb6 from=1950n to=1956n
let s6_droop_inv_v = vb_before_inv-vb_min_inv
meas tran s6_vb_end_v find vb6 at=1995n

* well against its tie terminal at the end of each tie
let wv = v(w6)-v(vin)
meas tran s6_well_tie_inv_v find v(w6) at=1995n
meas tran s6_well_tie_chg_v find wv at=1845n
meas tran s6_well_tie_up_v find wv at=1945n

* well below any terminal at any time
let wa = v(w6)-v(a2)
let wb = v(w6)-v(b1)
meas tran wb_a min wa from=1800n to=2000n
meas tran wb_b min wb from=1800n to=2000n
meas tran wb_0 min v(w6) from=1800n to=2000n
let wb_ab = (wb_a lt wb_b)*wb_a + (wb_a ge wb_b)*wb_b
let s6_well_below_v = -((wb_ab lt wb_0)*wb_ab + (wb_ab ge wb_0)*wb_0)

* lowest well level over one whole pattern, from just before the
* opening after an inverse
meas tran w_lowest min v(w6) from=1795n to=1995n
let s6_well_min_v = w_lowest

* open gate against the well, from 5 ns after each opening
let gw = abs(v(g6)-v(w6))
meas tran og_chg1 max gw from=1805n to=1850n
meas tran og_chg2 max gw from=1905n to=1950n
let s6_open_gate_v = (og_chg1 gt og_chg2)*og_chg1 + (og_chg1 le og_chg2)*og_chg2

* closing and opening times from the cell's phase input at half swing
* to the gate within 0.1 V of F or of the well
let half_up = v(up_h)-v(vbst)/2
let half_inv = v(inv_h)-v(vbst)/2
meas tran t_up_rise when half_up=0 rise=1 from=1849n
meas tran t_up_fall when half_up=0 fall=1 from=1896n
meas tran t_inv_rise when half_inv=0 rise=1 from=1949n
meas tran t_inv_fall when half_inv=0 fall=1 from=1796n
let gf = v(g6)-v(xs6.f)
meas tran t_close_up when gf=0.1 fall=1 from=1850n
meas tran t_close_inv when gf=0.1 fall=1 from=1950n
meas tran t_open_up when gw=0.1 fall=1 from=1897n
meas tran t_open_inv when gw=0.1 fall=1 from=1797n
let s6_close_up_ns = (t_close_up-t_up_rise)*1e9
let s6_close_inv_ns = (t_close_inv-t_inv_rise)*1e9
let s6_open_up_ns = (t_open_up-t_up_fall)*1e9
let s6_open_inv_ns = (t_open_inv-t_inv_fall)*1e9

* every switch open while the phases are held low from power-up
meas tran s6_idle_gate_v max gw from=300n to=400n

* charge per pattern (two closings) from the cell's own VBST and VG9, and
* from VG9 into the refresh shifter per pattern
meas tran q_bst integ i(Vbstc) from=1800n to=2000n
meas tran q_g9 integ i(Vg9c) from=1800n to=2000n
let s6_vbst_closing_pc = -q_bst*0.5e12
let s6_vg9_closing_pc = q_g9*0.5e12
meas tran q_g9_shift integ i(Vg9) from=1800n to=2000n
let s6_vg9_shift_pc = q_g9_shift*1e12

define mx(a, b) (a + b + abs(a - b)) / 2

* largest voltage between two of the switch's own terminals, well
* included, from the enable on
let s6_pair = mx(mx(mx(abs(v(a2)-v(g6)), abs(v(a2)-v(b1))), mx(abs(v(a2)-v(w6)), abs(v(g6)-v(b1)))), mx(abs(v(g6)-v(w6)), abs(v(b1)-v(w6))))
meas tran s6_terminal_max_v max s6_pair from=400n to=2000n

* largest voltage between two terminals of every device
define pairmax(d, g, s, b) vecmax(mx(mx(mx(abs(d - g), abs(d - s)), mx(abs(d - b), abs(g - s))), mx(abs(g - b), abs(s - b))))
let stress_s6_v = 0
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.nor_mid), v(up_h), v(vbstc), v(vbstc)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.trans_b), v(inv_h), v(xs6.nor_mid), v(vbstc)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.trans_b), v(up_h), 0, 0))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.trans_b), v(inv_h), 0, 0))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.trans), v(xs6.trans_b), v(vbstc), v(vbstc)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.trans), v(xs6.trans_b), 0, 0))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.sel), v(b1), v(a2), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.sel), v(a2), v(b1), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(w6), 0, v(xs6.sel), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(w6), v(xs6.sel), 0, v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(w6), 0, v(a2), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(vin), v(floor_6), v(w6), 0))
let stress_s6_v = mx(stress_s6_v, pairmax(v(w6), v(invl_h), 0, 0))
let stress_s6_v = mx(stress_s6_v, pairmax(v(w6), v(tie6_hb), v(vin), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.mid), v(xs6.f), v(w6), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.mid), v(xs6.xd.mid), v(xs6.f), v(xs6.f)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.kick_b), v(xs6.trans), v(vbstc), v(vbstc)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.kick_b), v(xs6.trans), 0, 0))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.kick), v(xs6.xd.kick_b), v(vbstc), v(vbstc)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.kick), v(xs6.xd.kick_b), 0, 0))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.in), v(xs6.xd.in_b), v(xs6.xd.mid), v(xs6.xd.mid)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.in_b), v(xs6.xd.in), v(w6), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.in_b), v(xs6.xd.in), v(xs6.xd.mid), v(xs6.xd.mid)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.in), v(xs6.xd.in_b), v(xs6.xd.xl.store), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.xl.store), v(xs6.xd.xl.open_b), v(w6), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.xl.open_b), v(xs6.xd.in_b), v(w6), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.xl.open_b), v(xs6.xd.in_b), v(xs6.xd.mid), v(xs6.xd.mid)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.in), v(w6), v(xs6.xd.mid), v(xs6.xd.mid)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.a), v(xs6.xd.in), v(w6), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.a), v(xs6.xd.in), v(xs6.f), v(xs6.f)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.b), v(xs6.xd.a), v(w6), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.b), v(xs6.xd.a), v(xs6.f), v(xs6.f)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(g6), v(xs6.xd.b), v(w6), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(g6), v(xs6.xd.b), v(xs6.f), v(xs6.f)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.open_p), v(g6), v(w6), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.opening), v(xs6.xd.in), v(xs6.xd.open_p), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.opening), v(xs6.xd.b), v(xs6.f), v(xs6.f)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.opening), v(g6), v(xs6.f), v(xs6.f)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.open_b), v(xs6.xd.opening), v(w6), v(w6)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.open_b), v(xs6.xd.opening), v(xs6.f), v(xs6.f)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.xd.ref_mid), v(ref_g9), v(vg9c), v(vg9c)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(xs6.f), 0, v(xs6.xd.ref_mid), v(xs6.xd.ref_mid)))
let stress_s6_v = mx(stress_s6_v, pairmax(v(a2), v(g6), v(b1), v(w6)))
let stress_shift_v = 0
let stress_shift_v = mx(stress_shift_v, pairmax(v(xindd.in_b), v(invl), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xindd.in_b), v(invl), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xindd.x_b), v(invl), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xindd.x), v(xindd.in_b), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xindd.x_b), v(xindd.x), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xindd.x), v(xindd.x_b), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(invl_n), v(xindd.x_b), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(invl_n), v(xindd.x_b), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(invl_nb), v(xindd.x), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(invl_nb), v(xindd.x), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xineg.x_b), v(invl_n), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xineg.x), v(invl_nb), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xineg.x_b), v(xineg.x), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xineg.x), v(xineg.x_b), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(invl_g), v(xineg.x_b), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(invl_g), v(xineg.x_b), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(invl_gb), v(xineg.x), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(invl_gb), v(xineg.x), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xig9.x_b), v(invl_g), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xig9.x), v(invl_gb), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xig9.x_b), v(xig9.x), v(vg9), v(vg9)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xig9.x), v(xig9.x_b), v(vg9), v(vg9)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_g9), v(xig9.x_b), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_g9), v(xig9.x_b), v(vg9), v(vg9)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_g9b), v(xig9.x), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_g9b), v(xig9.x), v(vg9), v(vg9)))
print s6_vgs_up_v s6_vgs_inv_v s6_gate_up_v s6_gate_inv_v s6_droop_up_v s6_droop_inv_v s6_vb_end_v
print s6_well_tie_inv_v s6_well_tie_chg_v s6_well_tie_up_v s6_well_below_v s6_well_min_v s6_open_gate_v s6_idle_gate_v
print s6_close_up_ns s6_close_inv_ns s6_open_up_ns s6_open_inv_ns
print s6_vbst_closing_pc s6_vg9_closing_pc s6_vg9_shift_pc s6_terminal_max_v stress_s6_v stress_shift_v
.endc
.end
