* Core trial: S8 and the 400 um pmos closed, on-resistance through the drawn block

.param vdd=1.0 vdd_logic=1.2
.param vbst={vdd+vdd_logic-0.15}
.option method=gear

* Rails from sources through their source resistance. VBST stands in for the
* boost rail, which is not in this bench, at the level the pump gives it.
Vvdd vdd_source 0 {vdd_logic}
Rvdd vdd_source vdd 1
Vbst vbst_source 0 {vbst}
Rbst vbst_source vbst 5
Vvin vin_source 0 {vdd}
Rvin vin_source vin 0.1

* INV rises at 20 ns through 50 ohm, so S8's driver closes S8
Vinv inv_source 0 pwl(0 0 20n 0 21n {vdd_logic})
Rinv inv_source inv 50

* S8: a1 pulled up through 100 ohm, current read in Va1
Va1 a1_source 0 0.5
Ra1 a1_source a1_meter 100
Va1m a1_meter a1 0

* 400 um pmos: gate held VDD below ground, A2 loaded by 100 ohm to ground
Vg2 g2_source 0 {-vdd_logic}
Rg2 g2_source g2 50
Ra2 a2 a2_meter 100
Va2m a2_meter 0 0

* coupling pair into the latch that the trial leaves out
Rk k 0 1meg
Rkb kb 0 1meg

* isolated nmos left open, its gate held low
Rqa qa 0 1meg
Rqb qb 0 1meg
Rqg qg 0 1k

XDUT inv a1 a2 g2 qa qb qg k kb vin vdd vbst 0 core_trial

.control
set num_threads=1
tran 0.1n 200n uic
let s8_ron = v(a1)/i(Va1m)
let s2_ron = (v(vin)-v(a2))/i(Va2m)
meas tran s8_ron_ohm find s8_ron at=180n
meas tran s8_gate_v find v(xdut.gate_8) at=180n
meas tran s2_ron_ohm find s2_ron at=180n
.endc
.end
