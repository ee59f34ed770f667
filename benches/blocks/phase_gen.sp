* Phase generator: gaps, late delay and edges into the sequencer pins

.param vdd=1.0 vdd_logic=1.2
.option method=gear reltol=1e-4

* The operating point does not converge at ss -40 C without a start hint.
.nodeset v(pc)=0 v(pt)='vdd_logic'

* supplies
VVDD vdd 0 'vdd_logic'
VVSS vss 0 0

* 10 MHz clock through a 50 ohm source
VCLK clk_source vss PULSE(0 'vdd_logic' 10n 1n 1n 49n 100n)
RCLK clk_source clk 50

XDUT clk pc pcl pt ptl vdd vss phase_gen

* sequencer input pins plus wire
XLPC pc vss cparasitic c=50f
XLPCL pcl vss cparasitic c=50f
XLPT pt vss cparasitic c=50f
XLPTL ptl vss cparasitic c=50f

.control
set num_threads=1
tran 50p 420n uic

* measure the third period, after start-up
let supply = mean(v(vdd))
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

meas tran gap_tc trig v(pt) val=$&half fall=1 td=200n targ v(pc) val=$&half rise=1 td=200n
meas tran gap_ct trig v(pc) val=$&half fall=1 td=200n targ v(pt) val=$&half rise=1 td=200n
meas tran late_delay trig v(pc) val=$&half rise=1 td=200n targ v(pcl) val=$&half rise=1 td=200n
meas tran late_lead trig v(pcl) val=$&half fall=1 td=200n targ v(pc) val=$&half fall=1 td=200n
meas tran tlate_delay trig v(pt) val=$&half rise=1 td=200n targ v(ptl) val=$&half rise=1 td=200n
meas tran tlate_lead trig v(ptl) val=$&half fall=1 td=200n targ v(pt) val=$&half fall=1 td=200n
meas tran pc_width trig v(pc) val=$&half rise=1 td=200n targ v(pc) val=$&half fall=1 td=200n
meas tran pt_width trig v(pt) val=$&half rise=1 td=200n targ v(pt) val=$&half fall=1 td=300n

meas tran pc_rise trig v(pc) val=$&low rise=1 td=200n targ v(pc) val=$&high rise=1 td=200n
meas tran pc_fall trig v(pc) val=$&high fall=1 td=200n targ v(pc) val=$&low fall=1 td=200n
meas tran pt_rise trig v(pt) val=$&low rise=1 td=200n targ v(pt) val=$&high rise=1 td=200n
meas tran pt_fall trig v(pt) val=$&high fall=1 td=200n targ v(pt) val=$&low fall=1 td=200n
meas tran pcl_rise trig v(pcl) val=$&low rise=1 td=200n targ v(pcl) val=$&high rise=1 td=200n
meas tran pcl_fall trig v(pcl) val=$&high fall=1 td=200n targ v(pcl) val=$&low fall=1 td=200n
meas tran ptl_rise trig v(ptl) val=$&low rise=1 td=200n targ v(ptl) val=$&high rise=1 td=200n
meas tran ptl_fall trig v(ptl) val=$&high fall=1 td=200n targ v(ptl) val=$&low fall=1 td=200n

meas tran supply_current avg i(VVDD) from=200n to=400n

* results
let gap_tc_ns = gap_tc * 1e9
let gap_ct_ns = gap_ct * 1e9
let late_delay_ns = late_delay * 1e9
let late_lead_ns = late_lead * 1e9
let tlate_delay_ns = tlate_delay * 1e9
let tlate_lead_ns = tlate_lead * 1e9
let pc_width_ns = pc_width * 1e9
let pt_width_ns = pt_width * 1e9
let edge_max_ns = 0
foreach edge pc_rise pc_fall pt_rise pt_fall pcl_rise pcl_fall ptl_rise ptl_fall
  if $edge * 1e9 > edge_max_ns
    let edge_max_ns = $edge * 1e9
  end
end
let supply_current_ua = -supply_current * 1e6
echo "vdd_logic = $&supply"
echo "gap_tc_ns = $&gap_tc_ns"
echo "gap_ct_ns = $&gap_ct_ns"
echo "late_delay_ns = $&late_delay_ns"
echo "late_lead_ns = $&late_lead_ns"
echo "tlate_delay_ns = $&tlate_delay_ns"
echo "tlate_lead_ns = $&tlate_lead_ns"
echo "pc_width_ns = $&pc_width_ns"
echo "pt_width_ns = $&pt_width_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "supply_current_ua = $&supply_current_ua"
.endc

.end
