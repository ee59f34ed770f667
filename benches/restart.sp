* Hamcap restart: EN high, low for 3 us, high again; rails and supply currents

.param vdd=0.95 vdd_logic=1.08 load=1
.include $ROOT/build/cells/phase_sequencer.sp
.include $ROOT/cells/core.sp
.include $ROOT/cells/hamcap.sp

Vvin vin_source 0 pwl(0 0 50n {vdd})
Rvin vin_source vin 0.2
Vvdd vdd_source 0 pwl(0 0 50n {vdd_logic})
Rvdd vdd_source vdd 0.5
Vclk clk_source 0 pulse(0 {vdd_logic} 20n 1n 1n 49n 100n)
Rclk clk_source clk 50

* enable at 0.3 us, off from 3.3 us to 6.3 us, run to 9.3 us
Ven en_source 0 pwl(0 0 300n 0 301n {vdd_logic} 3.3u {vdd_logic} 3.301u 0 6.3u 0 6.301u {vdd_logic})
Ren en_source en 1k
Vtest test_source 0 0
Rtest test_source test 1k

X1 vin vdd 0 clk en test vgh vgl vgh vgl hamcap

Bload_gh vgh 0 I = {200u*load} * min(1, max(0, v(vgh))/0.3)
Bload_gl 0 vgl I = {100u*load} * min(1, max(0, -v(vgl))/0.3)

.save v(vgh) v(vgl) v(en)
.control
set num_threads=1
tran 0.2n 9.3u 0 1n uic
meas tran vgh_first avg v(vgh) from=2.3u to=3.3u
meas tran vgl_first avg v(vgl) from=2.3u to=3.3u
meas tran vgh_off find v(vgh) at=6.3u
meas tran vgl_off find v(vgl) at=6.3u
meas tran vgh_again avg v(vgh) from=8.3u to=9.3u
meas tran vgl_again avg v(vgl) from=8.3u to=9.3u
.endc
.end
