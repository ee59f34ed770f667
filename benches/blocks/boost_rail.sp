* VBST rail: level, ripple, start-up, input power and stress under a pulsed load

.param vdd=1.0 vdd_logic=1.2
.option method=gear

* supplies ramp from zero in 50 ns; the phase generator has a VDD source of
* its own, so that the supply currents below are the rail's alone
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

XDUT pc vin vdd vbst vss boost_rail

* load emulator, 200 uA at tt: a latch on VBST set by the phases drives two
* inverters into 2.5 pF each, so VBST gives about 5 pC at each phase edge,
* plus 90 uA DC
XLN1 latch_1 pc vss vss sg13_hv_nmos w=6u l=0.45u ng=2
XLN2 latch_2 pt vss vss sg13_hv_nmos w=6u l=0.45u ng=2
XLP1 latch_1 latch_2 vbst vbst sg13_hv_pmos w=1u l=0.45u
XLP2 latch_2 latch_1 vbst vbst sg13_hv_pmos w=1u l=0.45u
XIP1 kick_1 latch_1 vbst vbst sg13_hv_pmos w=40u l=0.45u ng=8
XIN1 kick_1 latch_1 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
XIP2 kick_2 latch_2 vbst vbst sg13_hv_pmos w=40u l=0.45u ng=8
XIN2 kick_2 latch_2 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
XCK1 kick_1 vss cap_cmim w=40.8u l=40.8u
XCK2 kick_2 vss cap_cmim w=40.8u l=40.8u
XRDC vbst vss vss rppd w=0.5u l=41.5u

.control
set num_threads=1
tran 0.1n 2u uic

* settled level over the last five periods, and its drift from the five before
meas tran level avg v(vbst) from=1.5u to=2u
meas tran level_before avg v(vbst) from=1u to=1.5u
meas tran top max v(vbst) from=1.5u to=2u
meas tran bottom min v(vbst) from=1.5u to=2u
let target = 0.95 * level
meas tran start when v(vbst)=$&target cross=last

* power from each supply and into the load
let vin_power = -i(Vvin) * v(vin)
let vdd_power = -i(Vvdd) * v(vdd)
meas tran vin_power_avg avg vin_power from=1.5u to=2u
meas tran vdd_power_avg avg vdd_power from=1.5u to=2u

* largest voltage between two terminals of any transistor of the rail
* terminals of every transistor in boost_rail, drain gate source body
set devices = ( xpcn xdut.pc_b pc vss vss xpcp xdut.pc_b pc vdd vdd xd1n1 xdut.drive_1a pc vss vss )
set devices = ( $devices xd1p1 xdut.drive_1a pc vdd vdd xd1n2 xdut.drive_1b xdut.drive_1a vss vss xd1p2 xdut.drive_1b xdut.drive_1a vdd vdd )
set devices = ( $devices xd1n3 xdut.plate_1 xdut.drive_1b vss vss xd1p3 xdut.plate_1 xdut.drive_1b vdd vdd xd2n1 xdut.drive_2a xdut.pc_b vss vss )
set devices = ( $devices xd2p1 xdut.drive_2a xdut.pc_b vdd vdd xd2n2 xdut.drive_2b xdut.drive_2a vss vss xd2p2 xdut.drive_2b xdut.drive_2a vdd vdd )
set devices = ( $devices xd2n3 xdut.plate_2 xdut.drive_2b vss vss xd2p3 xdut.plate_2 xdut.drive_2b vdd vdd xn1 xdut.fly_1 xdut.fly_2 vin vss )
set devices = ( $devices xn2 xdut.fly_2 xdut.fly_1 vin vss xp1 vbst xdut.fly_2 xdut.fly_1 vbst xp2 vbst xdut.fly_1 xdut.fly_2 vbst )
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
echo "vbst_v = $&level"
echo "vbst_drift_mv = $&drift_mv"
echo "vbst_ripple_mv = $&ripple_mv"
echo "vbst_startup_ns = $&startup_ns"
echo "vin_power_uw = $&vin_power_uw"
echo "vdd_power_uw = $&vdd_power_uw"
echo "stress_v = $&stress"
echo "stress device $worst"
.endc

.end
