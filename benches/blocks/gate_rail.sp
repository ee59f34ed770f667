* VG9 rail: regulated level, ripple, start-up, load step, power and stress

.param vdd=1.0 vdd_logic=1.2
* trap with a fine charge tolerance, as in the floating-driver benches. With
* gear the solver stopped on mid's isolated-well diode in a quiet stretch
* at ss_cold (1.73 us) and ff_hot (1.43 us).
.option method=trap chgtol=1e-15 trtol=7

* supplies ramp from zero in 50 ns; the phase generator has a VDD source of
* its own, and VG9 draws VDD through a sense source
Vvin vin_source 0 pwl(0 0 50n {vdd})
Rvin vin_source vin 0.2
Vvdd vdd_source 0 pwl(0 0 50n {vdd_logic})
Rvdd vdd_source vdd 0.5
Vlogic logic_source 0 pwl(0 0 50n {vdd_logic})
Rlogic logic_source logic 0.5
Vvss vss 0 0

* 10 MHz clock through 50 ohm with 1 ns edges
Vclk clk_source 0 pulse(0 {vdd_logic} 20n 1n 1n 49n 100n)
Rclk clk_source clk 50
XPHASE clk pc pcl pt ptl logic vss phase_gen

* the real VBST rail with 120 uA of its other loads as a kit resistor
XBOOST pc vin vdd vbst vss boost_rail
XRBST vbst vss vss rppd w=0.5u l=32u

* VREF from a source through a kit resistor into 1 pF, ramped over 1 us
* like the bandgap's start. The bandgap is not in this bench: its npn
* stopped the solver within a few nanoseconds of a clock edge at tt,
* ss_cold, ss_hot and ff_hot, on the pumped VBST and on a clean one. The
* 1.040 V is the bandgap's level on its own bench within 6 mV at every
* corner, and its mismatch is not in the samples.
Vref vref_source 0 pwl(0 0 50n 0 1.05u 1.04)
XRREF vref_source vref 0 rppd w=1u l=2u
XCREF vref vss cap_cmim w=25.8u l=25.8u

* VG9 draws VBST and VDD through sense sources
Vsense_bst vbst vbst_in 0
Vsense_vdd vdd vdd_in 0
XDUT pc pt vdd_in vbst_in vref vg9 vss gate_rail

* the load hangs on vg9_load, so that its current is measured
Vload vg9_load vg9 0

* load emulator, about 61 uA in pulses
* S6 and S9 take 12.1 pC from VG9 in every 200 ns at tt (float_s6 and
* float_s9 benches: two S6 closings of 4.60 pC and one S9 closing of
* 2.94 pC), so every 100 ns a bench source opens an isolated nmos for
* 5 ns, which empties a 1.6 pF kit capacitor from near ground into VG9.
* A kit resistor brings the capacitor back to ground between pulses and
* leaks into VG9 while the nmos is on; 3 uA flow DC. The gate source stays
* within 3.3 V of the sink at every level of VG9.
XKISO vg9_load vss vss isolbox w=20u l=10u
Vkick kick_source 0 pulse(-3.2 -1.3 100n 1n 1n 5n 100n)
Rkick kick_source kick 50
XKN sink kick vg9_load vg9_load sg13_hv_nmos w=40u l=0.6u ng=8
XKL sink vss cap_cmim w=32.8u l=32.8u
XKS sink vss vss rppd w=1u l=50u
XRDC vg9_load vss vss rhigh w=0.5u l=390u

* load step at 7 us: a further 10 uA through a switched kit resistor
Vstep step_source 0 pwl(0 -3.3 7u -3.3 7.001u -1.3)
Rstep step_source step_gate 1k
XSTEP step_node step_gate vg9_load vg9_load sg13_hv_nmos w=2u l=0.6u
XRSTEP vss step_node vss rhigh w=0.5u l=118u

.control
set num_threads=1
tran 0.2n 9u 0 1n uic

* settled level before the step over four load periods, and its drift from the four before
meas tran level avg v(vg9) from=6.2u to=7u
meas tran level_before avg v(vg9) from=5.4u to=6.2u
meas tran top max v(vg9) from=6.2u to=7u
meas tran bottom min v(vg9) from=6.2u to=7u
let target = level + 0.05
meas tran start when v(vg9)=$&target fall=1
meas tran vref_level avg v(vref) from=6.2u to=7u
meas tran vbst_level avg v(vbst) from=6.2u to=7u
meas tran drive_level avg v(xdut.drive) from=6.2u to=7u
meas tran boost_level avg v(xdut.boost) from=6.2u to=7u

* what the load capacitor keeps at the end of a pulse, from VG9
meas tran sink_left find v(sink) at=6.907u
meas tran sink_vg9 find v(vg9) at=6.907u
meas tran sink_start find v(sink) at=6.9u

* after the load step
meas tran level_step avg v(vg9) from=8.2u to=9u
meas tran step_peak max v(vg9) from=7u to=9u
meas tran step_top max v(vg9) from=8.2u to=9u
meas tran step_bottom min v(vg9) from=8.2u to=9u

* recovery: the end of the last load period whose mean is more than 10 mV
* from the level after the step
let recovery = 0
let window_start = 7u
while window_start < 8.7u
  let window_end = window_start + 200n
  meas tran window avg v(vg9) from=$&window_start to=$&window_end
  if abs(window - level_step) > 0.01
    let recovery = window_end - 7u
  end
  let window_start = window_end
end

* power from each supply, into the load, and the mismatch of the lowest node
let vbst_power = i(Vsense_bst) * v(vbst)
let vdd_power = i(Vsense_vdd) * v(vdd)
meas tran vbst_power_avg avg vbst_power from=6.2u to=7u
meas tran vdd_power_avg avg vdd_power from=6.2u to=7u
meas tran load_current avg i(Vload) from=6.2u to=7u
meas tran load_step_current avg i(Vload) from=8.2u to=9u
meas tran lowest min v(xdut.fly_3)

* largest voltage between two terminals of any transistor of the rail
* terminals of every transistor in gate_rail, drain gate source body
set devices = ( xgn1 xdut.gate_n pc xdut.gate_s vss xgn2 xdut.gate_s xdut.fire vss vss xgp1 xdut.gate_n pc vdd_in vdd_in )
set devices = ( $devices xgp2 xdut.gate_n xdut.fire vdd_in vdd_in xgin xdut.clock xdut.gate_n vss vss xgip xdut.clock xdut.gate_n vdd_in vdd_in )
set devices = ( $devices xsn1 xdut.shift_b xdut.clock vss vss xsn2 xdut.shift xdut.gate_n vss vss xsp1 xdut.shift_b xdut.shift vbst_in vbst_in )
set devices = ( $devices xsp2 xdut.shift xdut.shift_b vbst_in vbst_in xd1n1 xdut.drive_1 xdut.shift_b vss vss xd1p1 xdut.drive_1 xdut.shift_b vbst_in vbst_in )
set devices = ( $devices xd1n2 xdut.plate_1 xdut.drive_1 vss vss xd1p2 xdut.plate_1 xdut.drive_1 vbst_in vbst_in xd2n1 xdut.drive_2 xdut.shift vss vss )
set devices = ( $devices xd2p1 xdut.drive_2 xdut.shift vbst_in vbst_in xd2n2 xdut.plate_2 xdut.drive_2 vss vss xd2p2 xdut.plate_2 xdut.drive_2 vbst_in vbst_in )
set devices = ( $devices xa1 xdut.fly_1 xdut.fly_2 vss vss xa2 xdut.fly_2 xdut.fly_1 vss vss xa3 xdut.fly_1 xdut.fly_2 xdut.mid xdut.mid )
set devices = ( $devices xa4 xdut.fly_2 xdut.fly_1 xdut.mid xdut.mid xx1 xdut.pull_1 xdut.fly_2 xdut.gate_top xdut.gate_top xxc1 xdut.gate_1 xdut.mid xdut.pull_1 xdut.gate_top xx2 xdut.pull_2 xdut.fly_1 xdut.gate_top xdut.gate_top xxc2 xdut.gate_2 xdut.mid xdut.pull_2 xdut.gate_top )
set devices = ( $devices xgf vss xdut.gate_bias xdut.gate_top xdut.gate_top xx3 xdut.gate_1 xdut.gate_2 vg9 vg9 xx4 xdut.gate_2 xdut.gate_1 vg9 vg9 xk1 xdut.clamp_1 xdut.fly_4 xdut.fly_3 vg9 )
set devices = ( $devices xk2 xdut.clamp_2 xdut.fly_3 xdut.fly_4 vg9 xkc1 xdut.gate_1 xdut.mid xdut.clamp_1 vg9 xkc2 xdut.gate_2 xdut.mid xdut.clamp_2 vg9 xdl1n xdut.delay_1 xdut.shift_b vss vss xdl1p xdut.delay_1 xdut.shift_b vbst_in vbst_in )
set devices = ( $devices xdl2n xdut.delay_2 xdut.shift vss vss xdl2p xdut.delay_2 xdut.shift vbst_in vbst_in xdl3n xdut.delay_3 xdut.delay_1 vss vss )
set devices = ( $devices xdl3p xdut.delay_3 xdut.delay_1 vbst_in vbst_in xdl4n xdut.delay_4 xdut.delay_2 vss vss xdl4p xdut.delay_4 xdut.delay_2 vbst_in vbst_in )
set devices = ( $devices xdl5n xdut.delay_5 xdut.delay_3 vss vss xdl5p xdut.delay_5 xdut.delay_3 xdut.drive xdut.drive xdl6n xdut.delay_6 xdut.delay_4 vss vss )
set devices = ( $devices xdl6p xdut.delay_6 xdut.delay_4 xdut.drive xdut.drive xq1n xdut.plate_3 xdut.delay_5 vss vss xq1p xdut.plate_3 xdut.delay_5 xdut.drive xdut.drive )
set devices = ( $devices xq2n xdut.plate_4 xdut.delay_6 vss vss xq2p xdut.plate_4 xdut.delay_6 xdut.drive xdut.drive xb1 xdut.mid xdut.gate_1 xdut.fly_3 vg9 )
set devices = ( $devices xb2 xdut.mid xdut.gate_2 xdut.fly_4 vg9 xb3 xdut.fly_3 xdut.fly_4 vg9 vg9 xb4 xdut.fly_4 xdut.fly_3 vg9 vg9 )
set devices = ( $devices xd1 vbst_in xdut.sum_tap xdut.ldo_s vss xd2 xdut.ldo_o vref xdut.ldo_s vss xpr xdut.drive xdut.ldo_o xdut.boost xdut.boost )
set devices = ( $devices xq1 xdut.guard_d xdut.tap xdut.guard_s xdut.guard_s xq2 xdut.guard_o vss xdut.guard_s xdut.guard_s xq3 xdut.guard_d xdut.guard_d vss vss )
set devices = ( $devices xq4 xdut.guard_o xdut.guard_d vss vss xq5 xdut.guard_n xdut.guard_o vss vss xq6 xdut.guard_n vss vdd_in vdd_in )
set devices = ( $devices xq7 xdut.want xdut.guard_n vss vss xq8 xdut.want xdut.guard_n vdd_in vdd_in xti xdut.pt_b pt vss vss )
set devices = ( $devices xtip xdut.pt_b pt vdd_in vdd_in xtn xdut.want pt xdut.hold vss xtp xdut.want xdut.pt_b xdut.hold vdd_in )
set devices = ( $devices xl1n xdut.fire_b xdut.hold vss vss xl1p xdut.fire_b xdut.hold vdd_in vdd_in xl2n xdut.fire xdut.fire_b vss vss )
set devices = ( $devices xl2p xdut.fire xdut.fire_b vdd_in vdd_in xl3n xdut.hold xdut.fire_b vss vss xl3p xdut.hold xdut.fire_b vdd_in vdd_in )
* thin-oxide devices of the doubler, held to 1.32 V
set thin = ( xein xdut.dbl_in pc vss vss xeip xdut.dbl_in pc vdd_in vdd_in xe1n1 xdut.dbl_drive_1 pc vss vss )
set thin = ( $thin xe1p1 xdut.dbl_drive_1 pc vdd_in vdd_in xe2n1 xdut.dbl_drive_2 xdut.dbl_in vss vss xe2p1 xdut.dbl_drive_2 xdut.dbl_in vdd_in vdd_in )
set thin = ( $thin xe1n2 xdut.dbl_plate_1 xdut.dbl_drive_1 vss vss xe1p2 xdut.dbl_plate_1 xdut.dbl_drive_1 vdd_in vdd_in )
set thin = ( $thin xe2n2 xdut.dbl_plate_2 xdut.dbl_drive_2 vss vss xe2p2 xdut.dbl_plate_2 xdut.dbl_drive_2 vdd_in vdd_in )
set thin = ( $thin xen1 xdut.dbl_fly_1 xdut.dbl_fly_2 vdd_in vdd_in xen2 xdut.dbl_fly_2 xdut.dbl_fly_1 vdd_in vdd_in )
set thin = ( $thin xep1 xdut.boost xdut.dbl_fly_2 xdut.dbl_fly_1 xdut.boost xep2 xdut.boost xdut.dbl_fly_1 xdut.dbl_fly_2 xdut.boost )
let thin_stress = 0
let index = 1
while index < $#thin
  set device = $thin[$&index]
  let next = index + 1
  set drain = $thin[$&next]
  let next = index + 2
  set gate = $thin[$&next]
  let next = index + 3
  set source = $thin[$&next]
  let next = index + 4
  set body = $thin[$&next]
  let high = max(max(v($drain), v($gate)), max(v($source), v($body)))
  let low = min(min(v($drain), v($gate)), min(v($source), v($body)))
  let spread = vecmax(high - low)
  if spread > thin_stress
    let thin_stress = spread
    set thin_worst = $device
  end
  let index = index + 5
end

let stress = 0
let index = 1
while index < $#devices
  set device = $devices[$&index]
  let next = index + 1
  set drain = $devices[$&next]
  let next = index + 2
  set gate = $devices[$&next]
  let next = index + 3
  set source = $devices[$&next]
  let next = index + 4
  set body = $devices[$&next]
  let high = max(max(v($drain), v($gate)), max(v($source), v($body)))
  let low = min(min(v($drain), v($gate)), min(v($source), v($body)))
  let spread = vecmax(high - low)
  if spread > stress
    let stress = spread
    set worst = $device
  end
  let index = index + 5
end

* results
let error_mv = (level + 3.2) * 1e3
let ripple_mv = (top - bottom) * 1e3
let drift_mv = (level - level_before) * 1e3
let startup_ns = start * 1e9
let step_shift_mv = (level_step - level) * 1e3
let step_peak_mv = (step_peak - level) * 1e3
let step_ripple_mv = (step_top - step_bottom) * 1e3
let recovery_ns = recovery * 1e9
let vbst_power_uw = vbst_power_avg * 1e6
let vdd_power_uw = vdd_power_avg * 1e6
let load_ua = load_current * 1e6
let load_step_ua = load_step_current * 1e6
let load_power_uw = -load_current * level * 1e6
let sink_left_mv = (sink_left - sink_vg9) * 1e3
let sink_swing_v = sink_start - sink_vg9
echo "vg9_v = $&level"
echo "vg9_error_mv = $&error_mv"
echo "vg9_drift_mv = $&drift_mv"
echo "vg9_ripple_mv = $&ripple_mv"
echo "vg9_startup_ns = $&startup_ns"
echo "vref_v = $&vref_level"
echo "vbst_v = $&vbst_level"
echo "drive_v = $&drive_level"
echo "boost_v = $&boost_level"
echo "step_shift_mv = $&step_shift_mv"
echo "step_peak_mv = $&step_peak_mv"
echo "step_ripple_mv = $&step_ripple_mv"
echo "step_recovery_ns = $&recovery_ns"
echo "vbst_power_uw = $&vbst_power_uw"
echo "vdd_power_uw = $&vdd_power_uw"
echo "load_ua = $&load_ua"
echo "load_sink_swing_v = $&sink_swing_v"
echo "load_sink_left_mv = $&sink_left_mv"
echo "load_step_ua = $&load_step_ua"
echo "load_power_uw = $&load_power_uw"
echo "lowest_node_v = $&lowest"
echo "stress_v = $&stress"
echo "stress device $worst"
echo "doubler_stress_v = $&thin_stress"
echo "doubler stress device $thin_worst"
.endc

.end
