* Hamcap all-off: TEST high from power-up, then a running pump put in all-off

.param vdd=1.0 vdd_logic=1.2 load=0
.include $ROOT/build/cells/phase_sequencer.sp
.include $ROOT/cells/core.sp
.include $ROOT/cells/hamcap.sp

Vvin vin_source 0 pwl(0 0 50n {vdd})
Rvin vin_source vin 0.2
Vvdd vdd_source 0 pwl(0 0 50n {vdd_logic})
Rvdd vdd_source vdd 0.5
Vclk clk_source 0 pulse(0 {vdd_logic} 20n 1n 1n 49n 100n)
Rclk clk_source clk 50

* EN high from 0.3 us; TEST high from power-up until 2 us, low until 4.5 us,
* then high to the end
Ven en_source 0 pwl(0 0 300n 0 301n {vdd_logic})
Ren en_source en 1k
Vtest test_source 0 pwl(0 {vdd_logic} 50n {vdd_logic} 2u {vdd_logic} 2.001u 0 4.5u 0 4.501u {vdd_logic})
Rtest test_source test 1k

X1 vin vdd 0 clk en test vgh vgl vgh vgl hamcap

Bload_gh vgh 0 I = {200u*load} * min(1, max(0, v(vgh))/0.3)
Bload_gl 0 vgl I = {100u*load} * min(1, max(0, -v(vgl))/0.3)

.save v(vgh) v(vgl) i(Vvin) i(Vvdd) v(x1.xcore.gate_4) v(x1.xcore.gate_5)
.control
set num_threads=1
tran 0.2n 6u 0 1n uic
* all-off from power-up
meas tran vin_ua_powerup avg i(Vvin) from=1.5u to=2u
meas tran vdd_ua_powerup avg i(Vvdd) from=1.5u to=2u
meas tran vgh_powerup find v(vgh) at=2u
meas tran vgl_powerup find v(vgl) at=2u
* running, then all-off
meas tran vgh_running find v(vgh) at=4.5u
meas tran vin_ua_after avg i(Vvin) from=5.5u to=6u
meas tran vdd_ua_after avg i(Vvdd) from=5.5u to=6u
meas tran vgh_after find v(vgh) at=6u
let vin_ua_powerup = -vin_ua_powerup*1e6
let vdd_ua_powerup = -vdd_ua_powerup*1e6
let vin_ua_after = -vin_ua_after*1e6
let vdd_ua_after = -vdd_ua_after*1e6
print vin_ua_powerup vdd_ua_powerup vin_ua_after vdd_ua_after
.endc
.end
