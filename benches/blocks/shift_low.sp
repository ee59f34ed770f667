* VNEG shifter: delay and levels into 0.3 pF, VNEG from its source resistance

.param vdd=1.0 vdd_logic=1.2
.param vneg={-(vdd+vdd_logic-0.3)}
.option method=gear

Vdd vdd 0 {vdd_logic}
Vneg vneg_source 0 {vneg}
Rneg vneg_source vneg 50
Vin in_source 0 pulse(0 {vdd_logic} 10n 0.2n 0.2n 40n 100n)
Rin in_source in 100
X1 in out outb vdd vneg 0 shift_low
XL1 out 0 cparasitic c=0.3p
XL2 outb 0 cparasitic c=0.3p

.control
set num_threads=1
tran 0.05n 200n
meas tran rise_delay trig v(in) val=0.55 rise=2 targ v(out) val=-0.9 rise=2
meas tran fall_delay trig v(in) val=0.55 fall=2 targ v(out) val=-0.9 fall=2
let rise_delay_ns = rise_delay*1e9
let fall_delay_ns = fall_delay*1e9
print rise_delay_ns fall_delay_ns
meas tran out_high_v min v(out) from=130n to=150n
meas tran out_low_v max v(out) from=170n to=200n
meas tran supply_ua avg i(Vdd) from=120n to=140n
.endc
.end
