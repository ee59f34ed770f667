* Bandgap: VREF level, ripple, start-up from zero, supply power and stress

.param vdd=1.0 vdd_logic=1.2
.option method=gear

* supplies ramp from zero in 50 ns; VIN and VDD feed the real VBST rail, and
* the phase generator has a VDD source of its own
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

* VBST from the real rail, carrying 180 uA of its other loads through a kit
* resistor, so that the reference sees the rail's ripple and slow rise
XBOOST pc vin vdd vbst vss boost_rail
XRBST vbst vss vss rppd w=0.5u l=22u

* the bandgap draws through a sense source; VREF carries the VG9 dividers,
* 2 uA to about 0 V, as a kit resistor to ground
Vsense vbst vbst_in 0
XDUT vbst_in vref vss bandgap
XRDIV vref vss vss rhigh w=0.5u l=190u

.control
set num_threads=1
tran 0.2n 3u 0 1n uic

* settled level over the last five periods, and its drift from the five before
meas tran level avg v(vref) from=2.5u to=3u
meas tran level_before avg v(vref) from=2u to=2.5u
meas tran top max v(vref) from=2.5u to=3u
meas tran bottom min v(vref) from=2.5u to=3u
let target = 0.95 * level
meas tran start when v(vref)=$&target cross=last
let target_fine = 0.99 * level
meas tran start_fine when v(vref)=$&target_fine cross=last
meas tran overshoot max v(vref)
meas tran vbst_level avg v(vbst) from=2.5u to=3u

* power from VBST
let bandgap_power = i(Vsense) * v(vbst)
meas tran bandgap_power_avg avg bandgap_power from=2.5u to=3u

* largest Vce of the npn
let vce_a = v(xdut.coll_a) - v(xdut.emit)
let vce_b = v(xdut.coll_b) - v(xdut.emit_b)
meas tran vce_a_max max vce_a from=0.5u to=3u
meas tran vce_b_max max vce_b from=0.5u to=3u
let vce_max = vce_a_max
if vce_b_max > vce_max
  let vce_max = vce_b_max
end

* largest voltage between two terminals of any transistor of the bandgap
* terminals of every transistor in bandgap, drain gate source body
set devices = ( xma1 xdut.coll_a xdut.coll_a xdut.supply xdut.supply xma2 xdut.coll_a xdut.coll_a xdut.supply xdut.supply )
set devices = ( $devices xma3 xdut.coll_a xdut.coll_a xdut.supply xdut.supply xma4 xdut.coll_a xdut.coll_a xdut.supply xdut.supply )
set devices = ( $devices xmb xdut.coll_b xdut.coll_a xdut.supply xdut.supply xout vref xdut.coll_b xdut.supply xdut.supply )
set devices = ( $devices xsp xdut.sense vss xdut.supply xdut.supply xsn xdut.sense vref vss vss )
set devices = ( $devices xsin xdut.sense_b xdut.sense vss vss xsip xdut.sense_b xdut.sense xdut.supply xdut.supply xsk vref xdut.sense_b xdut.supply xdut.supply )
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
let startup_fine_ns = start_fine * 1e9
let overshoot_mv = (overshoot - level) * 1e3
let bandgap_power_uw = bandgap_power_avg * 1e6
echo "vref_v = $&level"
echo "vref_drift_mv = $&drift_mv"
echo "vref_ripple_mv = $&ripple_mv"
echo "vref_startup_ns = $&startup_ns"
echo "vref_startup_1pct_ns = $&startup_fine_ns"
echo "vref_overshoot_mv = $&overshoot_mv"
echo "vbst_v = $&vbst_level"
echo "bandgap_power_uw = $&bandgap_power_uw"
echo "vce_max_v = $&vce_max"
echo "stress_v = $&stress"
echo "stress device $worst"
.endc

.end
