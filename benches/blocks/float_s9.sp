* S9 on its floating driver from VG9, b2 to VGL in the inverse

* b2 comes from a PWL source through about 2 ohm at its levels (0, VIN,
* 0, -2 VIN) and VGL is a 200 pF array fed from -2 VIN + 0.3 V through
* 2.6 kohm once the pump runs, so S9 carries the load's charge in every
* inverse. The rails are not in this bench: VBST, VNDD, VNEG and VG9 are
* sources through a resistor into their reservoirs. The phases are PWL
* sources through a kit resistor with 1 ns edges at 10 MHz, enabled at
* 400 ns.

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
Vlate late_s 0 pwl(0 0 4.5n 0 5.5n {h} 45.5n {h} 46.5n 0 104.5n 0 105.5n {h} 145.5n {h} 146.5n 0 204.5n 0 r=4.5n td={ten})
Vinv inv_s 0 pwl(0 0 4.5n 0 150n 0 151n {h} 197n {h} 198n 0 204.5n 0 r=4.5n td={ten})
Vinvl invl_s 0 pwl(0 0 4.5n 0 154n 0 155n {h} 196n {h} 197n 0 204.5n 0 r=4.5n td={ten})
XRlate late_s late 0 rppd w=1u l=4u
XRinv inv_s inv 0 rppd w=1u l=4u
XRinvl invl_s invl 0 rppd w=1u l=4u

* VBST copies and the refresh shifters, VDD to VNDD to VNEG to VG9
XHlate late late_h late_hb vdd vbst 0 shift_high lpmos=0.45u lnmos=0.45u
XHinv inv inv_h inv_hb vdd vbst 0 shift_high lpmos=0.45u lnmos=0.45u
XJndd late invl ref9_n ref9_nb vdd vndd 0 shift_low2
XJneg ref9_n ref9_nb ref9_g ref9_gb vneg 0 shift_neg
XJg9 ref9_g ref9_gb ref_s9 ref_s9b vg9 0 shift_neg wp=12u

* stand-in loop
Vb2 b2_s 0 pwl(0 0 404.5n 0 453n 0 454n {vin} 503.5n {vin} 504.5n 0 553n 0 554n {-2*vin} 603.5n {-2*vin} 604.5n 0 r=404.5n)
XRb2 b2_s b2 0 rsil w=20u l=6u
XWb2 b2 0 cparasitic c=2p
Vgl vgl_s 0 pwl(0 0 {ten} 0 {ten+200n} {-2*vin+0.3})
XRgl vgl_s vgl 0 rppd w=1u l=10u
XCgl vgl 0 0 cap_array bottom_load=0

* switch under test
XS9 b2 vgl w9 g9 inv_h late_h ref_s9 vg9c vbstc 0 switch_s9

.control
set num_threads=1
option method=trap chgtol=1e-15 trtol=7
tran 0.1n 1.2u 0 0.5n uic

* last pattern from 1000 ns: charge, step-up, charge, inverse

* closed gate and Vgs through the inverse, from 5 ns after it starts
meas tran s9_gate_max_v max v(g9) from=1155n to=1197n
meas tran s9_gate_min_v min v(g9) from=1155n to=1197n
meas tran s9_gate_end_v find v(g9) at=1195n
let vgs = v(g9)-v(vgl)
meas tran s9_vgs_inv_v find vgs at=1195n
meas tran s9_vgl_v find v(vgl) at=1195n

* bootstrap droop over the closing, before the refresh returns
let vb9 = v(w9)-v(xs9.f)
meas tran vb_before find vb9 at=1150n
meas tran vb_min min vb9 from=1150n to=1156n
let s9_droop_v = vb_before-vb_min
meas tran s9_vb_end_v find vb9 at=1195n

* well against VSS at the end of each tie
meas tran s9_well_tie_v find v(w9) at=1145n
meas tran s9_well_tie_inv_v find v(w9) at=1195n

* well below either terminal at any time
let wb = v(w9)-v(b2)
meas tran wb_b2 min wb from=1000n to=1200n
meas tran wb_0 min v(w9) from=1000n to=1200n
let s9_well_below_v = -((wb_b2 lt wb_0)*wb_b2 + (wb_b2 ge wb_0)*wb_0)

* lowest well level over one whole pattern, from just before the
* opening after an inverse
meas tran w_lowest min v(w9) from=995n to=1195n
let s9_well_min_v = w_lowest

* open gate against the well, from 5 ns after the opening
let gw = abs(v(g9)-v(w9))
meas tran s9_open_gate_v max gw from=1005n to=1150n

* closing and opening times from the cell's phase input at half swing
* to the gate within 0.1 V of F or of the well
let half_inv = v(inv_h)-v(vbst)/2
meas tran t_inv_rise when half_inv=0 rise=1 from=1149n
meas tran t_inv_fall when half_inv=0 fall=1 from=996n
let gf = v(g9)-v(xs9.f)
meas tran t_close when gf=0.1 fall=1 from=1150n
meas tran t_open when gw=0.1 fall=1 from=997n
let s9_close_ns = (t_close-t_inv_rise)*1e9
let s9_open_ns = (t_open-t_inv_fall)*1e9

* every switch open while the phases are held low from power-up
meas tran s9_idle_gate_v max gw from=300n to=400n

* charge per closing from the cell's own VBST and VG9, and from VG9 into
* the refresh shifter
meas tran q_bst integ i(Vbstc) from=1000n to=1200n
meas tran q_g9 integ i(Vg9c) from=1000n to=1200n
let s9_vbst_closing_pc = -q_bst*1e12
let s9_vg9_closing_pc = q_g9*1e12
meas tran q_g9_shift integ i(Vg9) from=1000n to=1200n
let s9_vg9_shift_pc = q_g9_shift*1e12

* largest voltage between two terminals of every device
define mx(a, b) (a + b + abs(a - b)) / 2
define pairmax(d, g, s, b) vecmax(mx(mx(mx(abs(d - g), abs(d - s)), mx(abs(d - b), abs(g - s))), mx(abs(g - b), abs(s - b))))
let stress_s9_v = 0
let stress_s9_v = mx(stress_s9_v, pairmax(v(w9), 0, v(b2), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(w9), v(b2), 0, v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.tie_b), v(late_h), v(vbstc), v(vbstc)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.tie_b), v(late_h), 0, 0))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.tie_on), v(xs9.tie_b), v(vbstc), v(vbstc)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.tie_on), v(xs9.tie_b), 0, 0))
let stress_s9_v = mx(stress_s9_v, pairmax(v(w9), v(xs9.tie_on), 0, 0))
let stress_s9_v = mx(stress_s9_v, pairmax(v(w9), v(inv_h), 0, 0))
let stress_s9_v = mx(stress_s9_v, pairmax(v(w9), v(xs9.open_b), 0, v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.mid), v(xs9.f), v(w9), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.mid), v(xs9.xd.mid), v(xs9.f), v(xs9.f)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.kick_b), v(inv_h), v(vbstc), v(vbstc)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.kick_b), v(inv_h), 0, 0))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.kick), v(xs9.xd.kick_b), v(vbstc), v(vbstc)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.kick), v(xs9.xd.kick_b), 0, 0))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.in), v(xs9.xd.in_b), v(xs9.xd.mid), v(xs9.xd.mid)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.in_b), v(xs9.xd.in), v(w9), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.in_b), v(xs9.xd.in), v(xs9.xd.mid), v(xs9.xd.mid)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.in), v(xs9.xd.in_b), v(xs9.xd.xl.store), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.xl.store), v(xs9.xd.xl.open_b), v(w9), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.xl.open_b), v(xs9.xd.in_b), v(w9), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.xl.open_b), v(xs9.xd.in_b), v(xs9.xd.mid), v(xs9.xd.mid)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.in), v(w9), v(xs9.xd.mid), v(xs9.xd.mid)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.a), v(xs9.xd.in), v(w9), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.a), v(xs9.xd.in), v(xs9.f), v(xs9.f)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.b), v(xs9.xd.a), v(w9), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.b), v(xs9.xd.a), v(xs9.f), v(xs9.f)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(g9), v(xs9.xd.b), v(w9), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(g9), v(xs9.xd.b), v(xs9.f), v(xs9.f)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.open_p), v(g9), v(w9), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.opening), v(xs9.xd.in), v(xs9.xd.open_p), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.opening), v(xs9.xd.b), v(xs9.f), v(xs9.f)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.opening), v(g9), v(xs9.f), v(xs9.f)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.open_b), v(xs9.xd.opening), v(w9), v(w9)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.open_b), v(xs9.xd.opening), v(xs9.f), v(xs9.f)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.xd.ref_mid), v(ref_s9), v(vg9c), v(vg9c)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(xs9.f), 0, v(xs9.xd.ref_mid), v(xs9.xd.ref_mid)))
let stress_s9_v = mx(stress_s9_v, pairmax(v(b2), v(g9), v(vgl), v(w9)))
let stress_shift_v = 0
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.in_nor), v(late), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.in_nor), v(invl), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.nor_mid), v(late), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.in_nor), v(invl), v(xjndd.nor_mid), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.in_or), v(xjndd.in_nor), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.in_or), v(xjndd.in_nor), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.xs.in_b), v(xjndd.in_or), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.xs.in_b), v(xjndd.in_or), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.xs.x_b), v(xjndd.in_or), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.xs.x), v(xjndd.xs.in_b), v(vdd), v(vdd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.xs.x_b), v(xjndd.xs.x), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjndd.xs.x), v(xjndd.xs.x_b), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref9_n), v(xjndd.xs.x_b), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref9_n), v(xjndd.xs.x_b), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref9_nb), v(xjndd.xs.x), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref9_nb), v(xjndd.xs.x), v(vndd), v(vndd)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjneg.x_b), v(ref9_n), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjneg.x), v(ref9_nb), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjneg.x_b), v(xjneg.x), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjneg.x), v(xjneg.x_b), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref9_g), v(xjneg.x_b), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref9_g), v(xjneg.x_b), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref9_gb), v(xjneg.x), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref9_gb), v(xjneg.x), v(vneg), v(vneg)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjg9.x_b), v(ref9_g), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjg9.x), v(ref9_gb), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjg9.x_b), v(xjg9.x), v(vg9), v(vg9)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(xjg9.x), v(xjg9.x_b), v(vg9), v(vg9)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_s9), v(xjg9.x_b), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_s9), v(xjg9.x_b), v(vg9), v(vg9)))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_s9b), v(xjg9.x), 0, 0))
let stress_shift_v = mx(stress_shift_v, pairmax(v(ref_s9b), v(xjg9.x), v(vg9), v(vg9)))
print s9_gate_max_v s9_gate_min_v s9_gate_end_v s9_vgs_inv_v s9_vgl_v s9_droop_v s9_vb_end_v
print s9_well_tie_v s9_well_tie_inv_v s9_well_below_v s9_well_min_v s9_open_gate_v s9_idle_gate_v
print s9_close_ns s9_open_ns
print s9_vbst_closing_pc s9_vg9_closing_pc s9_vg9_shift_pc stress_s9_v stress_shift_v
.endc
.end
