* VNEG rail: level, ripple, start-up, input power and stress under a pulsed load

.param vdd=1.0 vdd_logic=1.2
.option method=gear

* supplies ramp from zero in 50 ns; the phase generator has a VDD source of
* its own, so that the supply currents below are the rails' alone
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

* VNEG runs from the real VBST rail, which also carries 150 uA of its other
* loads through a kit resistor, so that VBST sags as it will in the chip
XBOOST pc vin vdd vbst vss boost_rail
XRBST vbst vss vss rppd w=0.5u l=28u
* VNEG draws VBST through a sense source
Vsense_bst vbst vbst_in 0
XDUT pc vdd vbst_in vneg vss neg_rail

* the load hangs on vneg_load, so that its current is measured
Vload vneg_load vneg 0

* load emulator, about 40 uA at tt
* At the rise of PCL a kit capacitor kicks the gate of an isolated nmos,
* which empties a kit capacitor into VNEG (about 1.6 pC), and a kit resistor
* brings the capacitor back to ground. PT does the same for the shifters
* (about 1 pC), and 15 uA flow DC.
XKISO vneg_load vss vss isolbox w=20u l=10u
XKC1 pcl kick_1 cap_cmim w=20u l=20u
XKR1 kick_1 vneg_load vss rhigh w=0.5u l=10u
XKN1 sink_1 kick_1 vneg_load vneg_load sg13_hv_nmos w=40u l=0.45u ng=8
XKL1 sink_1 vss cap_cmim w=21.5u l=21.5u
XKS1 sink_1 vss vss rppd w=0.5u l=19u
XKC2 pt kick_2 cap_cmim w=20u l=20u
XKR2 kick_2 vneg_load vss rhigh w=0.5u l=10u
XKN2 sink_2 kick_2 vneg_load vneg_load sg13_hv_nmos w=40u l=0.45u ng=8
XKL2 sink_2 vss cap_cmim w=16.7u l=16.7u
XKS2 sink_2 vss vss rppd w=0.5u l=19u
XRDC vneg_load vss vss rppd w=0.5u l=280u

.control
set num_threads=1
tran 0.2n 4u 0 1n uic

* settled level over the last five periods, and its drift from the five before
meas tran level avg v(vneg) from=3.5u to=4u
meas tran level_before avg v(vneg) from=3u to=3.5u
meas tran top max v(vneg) from=3.5u to=4u
meas tran bottom min v(vneg) from=3.5u to=4u
let target = 0.95 * level
meas tran start when v(vneg)=$&target cross=last
meas tran vbst_level avg v(vbst) from=3.5u to=4u

* power from each supply, the current into the load and VBST's share
let vin_power = -i(Vvin) * v(vin)
let vdd_power = -i(Vvdd) * v(vdd)
meas tran vin_power_avg avg vin_power from=3.5u to=4u
meas tran vdd_power_avg avg vdd_power from=3.5u to=4u
let vbst_power = i(Vsense_bst) * v(vbst)
meas tran vbst_power_avg avg vbst_power from=3.5u to=4u
meas tran load_current avg i(Vload) from=3.5u to=4u

* largest voltage between two terminals of any transistor of the rail
* terminals of every transistor in neg_rail, drain gate source body
set devices = ( xin xdut.pc_b pc vss vss xip xdut.pc_b pc vdd vdd xsn1 xdut.shift_b pc vss vss )
set devices = ( $devices xsn2 xdut.shift xdut.pc_b vss vss xsp1 xdut.shift_b xdut.shift vbst vbst xsp2 xdut.shift xdut.shift_b vbst vbst )
set devices = ( $devices xd1n1 xdut.drive_1 xdut.shift vss vss xd1p1 xdut.drive_1 xdut.shift vbst vbst xd1n2 xdut.plate_1 xdut.drive_1 vss vss )
set devices = ( $devices xd1p2 xdut.plate_1 xdut.drive_1 vbst vbst xd2n1 xdut.drive_2 xdut.shift_b vss vss xd2p1 xdut.drive_2 xdut.shift_b vbst vbst )
set devices = ( $devices xd2n2 xdut.plate_2 xdut.drive_2 vss vss xd2p2 xdut.plate_2 xdut.drive_2 vbst vbst xp1 xdut.fly_1 xdut.fly_2 vss vss )
set devices = ( $devices xp2 xdut.fly_2 xdut.fly_1 vss vss xn1 xdut.fly_1 xdut.fly_2 vneg vneg xn2 xdut.fly_2 xdut.fly_1 vneg vneg )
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
let ripple_mv = (top - bottom) * 1e3
let drift_mv = (level - level_before) * 1e3
let startup_ns = start * 1e9
let vin_power_uw = vin_power_avg * 1e6
let vdd_power_uw = vdd_power_avg * 1e6
let vbst_power_uw = vbst_power_avg * 1e6
let load_ua = load_current * 1e6
let load_power_uw = -load_current * level * 1e6
echo "vneg_v = $&level"
echo "vneg_drift_mv = $&drift_mv"
echo "vneg_ripple_mv = $&ripple_mv"
echo "vneg_startup_ns = $&startup_ns"
echo "vbst_v = $&vbst_level"
echo "vin_power_uw = $&vin_power_uw"
echo "vdd_power_uw = $&vdd_power_uw"
echo "vbst_power_uw = $&vbst_power_uw"
echo "load_ua = $&load_ua"
echo "load_power_uw = $&load_power_uw"
echo "stress_v = $&stress"
echo "stress device $worst"
.endc

.end
