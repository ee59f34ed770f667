* S5 static driver: gate levels and delays against the step-up phase

.param vdd=1.0 vdd_logic=1.2

* supplies; VNDD from a source through 200 ohm and its 50 pF reservoir,
* standing in for the VNDD rail
VVIN vin 0 {vdd}
VVDD vdd 0 {vdd_logic}
VVNDD vndd_source 0 {-vdd_logic}
XRN vndd_source vndd 0 rppd w=2u l=1.4u
XCN vss_r vndd cap_cmim w=182u l=182u
VVSS vss_r 0 0

* step-up phase, 45 ns every 200 ns, through 1 kohm with 1 ns edges
VON on_source 0 pulse(0 {vdd_logic} 100n 1n 1n 45n 200n)
XRON on_source on 0 rppd w=1u l=3.5u

* b2 through the flying capacitor from a far plate that steps like a2
XDUT b2 vin gate on vdd vndd 0 vin switch_s5
XC2 a2 b2 0 cap_array bottom_load=1.2p
VA2 a2_source 0 pulse(0 {vdd} 100n 2n 2n 45n 200n)
RA2 a2_source a2 2

.control
set num_threads=1
tran 0.1n 600n 0 0.5n uic
let half = mean(v(vdd)) / 2
let gmid = (mean(v(vin)) + mean(v(vndd))) / 2
meas tran close_delay trig v(on) val=$&half rise=2 targ v(gate) val=$&gmid fall=2
meas tran open_delay trig v(on) val=$&half fall=1 td=300n targ v(gate) val=$&gmid rise=1 td=300n
meas tran gate_closed find v(gate) at=340n
meas tran vin_end find v(vin) at=340n
meas tran b2_end find v(b2) at=340n
meas tran gate_open find v(gate) at=400n
let close_delay_ns = close_delay * 1e9
let open_delay_ns = open_delay * 1e9
let vgs_closed = gate_closed - vin_end
let b2_short_mv = (vin_end - b2_end) * 1e3
echo "close_delay_ns = $&close_delay_ns"
echo "open_delay_ns = $&open_delay_ns"
echo "vgs_closed_v = $&vgs_closed"
echo "b2_short_mv = $&b2_short_mv"
echo "gate_open_v = $&gate_open"
.endc
.end
