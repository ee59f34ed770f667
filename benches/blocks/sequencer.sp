* Phase generator and synthesised sequencer together, 1.5 us from zero

.param vdd=1.0 vdd_logic=1.2
.include $ROOT/build/cells/phase_sequencer.sp
.option method=gear reltol=1e-4
.nodeset v(pc)=0 v(pt)='vdd_logic'

* supplies
VVDD vdd 0 'vdd_logic'
VVSS vss 0 0

* 10 MHz clock through a 50 ohm source
VCLK clk_source vss PULSE(0 'vdd_logic' 10n 1n 1n 49n 100n)
RCLK clk_source clk 50

* enable steps high at 300 ns, test held low
VEN en_source vss PULSE(0 'vdd_logic' 300n 1n 1n 10u 20u)
REN en_source en 1k
VTEST test_source vss 0
RTEST test_source test 1k

XPHASE clk pc pcl pt ptl vdd vss phase_gen
XSEQUENCER pc pcl pt ptl en test chg late up inv invl tie6 hold vdd vss phase_sequencer

* estimated routing between the two blocks
XCWPC pc vss cparasitic c=20f
XCWPCL pcl vss cparasitic c=20f
XCWPT pt vss cparasitic c=20f
XCWPTL ptl vss cparasitic c=20f

* estimated level-shifter gates plus wire
XCLCHG chg vss cparasitic c=100f
XCLLATE late vss cparasitic c=100f
XCLUP up vss cparasitic c=100f
XCLINV inv vss cparasitic c=100f
XCLINVL invl vss cparasitic c=100f
XCLTIE6 tie6 vss cparasitic c=100f
XCLHOLD hold vss cparasitic c=100f

.control
set num_threads=1
tran 100p 1550n
rusage time

let half = mean(v(vdd)) / 2

* pulse counts
foreach node chg late up inv invl tie6
  let count = 0
  let pulse = 1
  while pulse <= 20
    let edge = -1
    meas tran edge when v($node)=$&half rise=$&pulse
    if edge > 0
      let count = count + 1
    end
    let pulse = pulse + 1
  end
  echo {$node}_pulses = $&count
end

meas tran hold_fall when v(hold)=$&half fall=1
meas tran first_chg when v(chg)=$&half rise=1
meas tran first_late when v(late)=$&half rise=1
meas tran first_up when v(up)=$&half rise=1
meas tran first_inv when v(inv)=$&half rise=1
meas tran first_invl when v(invl)=$&half rise=1
meas tran first_up_end when v(up)=$&half fall=1

* alternation, step-up first
let errors = 0
let pulse = 1
while pulse <= 5
  meas tran up_start when v(up)=$&half rise=$&pulse
  meas tran inv_start when v(inv)=$&half rise=$&pulse
  if inv_start - up_start < 90n
    let errors = errors + 1
  end
  if inv_start - up_start > 110n
    let errors = errors + 1
  end
  let pulse = pulse + 1
end

let hold_fall_ns = hold_fall * 1e9
let first_chg_ns = first_chg * 1e9
let late_delay_ns = (first_late - first_chg) * 1e9
let first_up_ns = first_up * 1e9
let up_width_ns = (first_up_end - first_up) * 1e9
let first_inv_ns = first_inv * 1e9
let inv_late_delay_ns = (first_invl - first_inv) * 1e9
echo "hold_fall_ns = $&hold_fall_ns"
echo "first_chg_ns = $&first_chg_ns"
echo "late_delay_ns = $&late_delay_ns"
echo "first_up_ns = $&first_up_ns"
echo "up_width_ns = $&up_width_ns"
echo "first_inv_ns = $&first_inv_ns"
echo "inv_late_delay_ns = $&inv_late_delay_ns"
echo "alternation_errors = $&errors"
.endc

.end
