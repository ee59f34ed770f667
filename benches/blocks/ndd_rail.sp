* VNDD rail: level, ripple, start-up, input power and stress under a pulsed load

.param vdd=1.0 vdd_logic=1.2
.option method=gear

* supplies ramp from zero in 50 ns; the phase generator has a VDD source of
* its own, so that the supply current below is the rail's alone
Vvdd vdd_source 0 pwl(0 0 50n {vdd_logic})
Rvdd vdd_source vdd 0.5
Vlogic logic_source 0 pwl(0 0 50n {vdd_logic})
Rlogic logic_source logic 0.5
Vvss vss 0 0

* 10 MHz clock through 50 ohm with 1 ns edges
Vclk clk_source 0 pulse(0 {vdd_logic} 20n 1n 1n 49n 100n)
Rclk clk_source clk 50
XPHASE clk pc pcl pt ptl logic vss phase_gen

XDUT pc vdd vndd vss ndd_rail

* the load hangs on vndd_load, so that its current is measured
Vload vndd_load vndd 0

* load emulator, about 50 uA at tt
* At the rise of PCL and of PT a kit capacitor kicks the gate of an isolated
* nmos, which empties a kit capacitor of about 2 pF into VNDD (2.5 pC and
* 2 pC); a kit resistor brings each capacitor back to ground. 10 uA flow DC.
XKISO vndd_load vss vss isolbox w=20u l=10u
XKC1 pcl kick_1 cap_cmim w=14u l=14u
XKR1 kick_1 vndd_load vss rhigh w=0.5u l=10u
XKN1 sink_1 kick_1 vndd_load vndd_load sg13_lv_nmos w=10u l=0.13u ng=2
XKL1 sink_1 vss cap_cmim w=33.7u l=33.7u
XKS1 sink_1 vss vss rppd w=0.5u l=19u
XKC2 pt kick_2 cap_cmim w=14u l=14u
XKR2 kick_2 vndd_load vss rhigh w=0.5u l=10u
XKN2 sink_2 kick_2 vndd_load vndd_load sg13_lv_nmos w=10u l=0.13u ng=2
XKL2 sink_2 vss cap_cmim w=30.6u l=30.6u
XKS2 sink_2 vss vss rppd w=0.5u l=19u
XRDC vndd_load vss vss rppd w=0.5u l=300u

.control
set num_threads=1
tran 0.1n 2u uic

* settled level over the last five periods, and its drift from the five before
meas tran level avg v(vndd) from=1.5u to=2u
meas tran level_before avg v(vndd) from=1u to=1.5u
meas tran top max v(vndd) from=1.5u to=2u
meas tran bottom min v(vndd) from=1.5u to=2u
let target = 0.95 * level
meas tran start when v(vndd)=$&target cross=last

* power from VDD, and the current into the load
let vdd_power = -i(Vvdd) * v(vdd)
meas tran vdd_power_avg avg vdd_power from=1.5u to=2u
meas tran load_current avg i(Vload) from=1.5u to=2u

* largest voltage between two terminals of any transistor of the rail
* terminals of every transistor in ndd_rail, drain gate source body
set devices = ( xpcn xdut.pc_b pc vss vss xpcp xdut.pc_b pc vdd vdd xd1n1 xdut.drive_1 pc vss vss )
set devices = ( $devices xd1p1 xdut.drive_1 pc vdd vdd xd1n2 xdut.plate_1 xdut.drive_1 vss vss xd1p2 xdut.plate_1 xdut.drive_1 vdd vdd )
set devices = ( $devices xd2n1 xdut.drive_2 xdut.pc_b vss vss xd2p1 xdut.drive_2 xdut.pc_b vdd vdd xd2n2 xdut.plate_2 xdut.drive_2 vss vss )
set devices = ( $devices xd2p2 xdut.plate_2 xdut.drive_2 vdd vdd xp1 xdut.fly_1 xdut.fly_2 vss vss xp2 xdut.fly_2 xdut.fly_1 vss vss )
set devices = ( $devices xn1 xdut.fly_1 xdut.fly_2 vndd vndd xn2 xdut.fly_2 xdut.fly_1 vndd vndd )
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
let vdd_power_uw = vdd_power_avg * 1e6
echo "vndd_v = $&level"
echo "vndd_drift_mv = $&drift_mv"
echo "vndd_ripple_mv = $&ripple_mv"
echo "vndd_startup_ns = $&startup_ns"
let load_ua = load_current * 1e6
let load_power_uw = -load_current * level * 1e6
echo "vdd_power_uw = $&vdd_power_uw"
echo "load_ua = $&load_ua"
echo "load_power_uw = $&load_power_uw"
echo "stress_v = $&stress"
echo "stress device $worst"
.endc

.end
