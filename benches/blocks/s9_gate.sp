* S9 gate level: switch_s9 with its well selector, rails and phase inputs

.param vdd=1.0 vdd_logic=1.2
.param vbst={vdd+vdd_logic-0.15} vneg={-(vdd+vdd_logic-0.3)}
.option method=gear

* rails as the pump makes them, through their source resistance
Vbst vbst_source 0 {vbst}
Rbst vbst_source vbst 5
Vneg vneg_source 0 {vneg}
Rneg vneg_source vneg 10
Vvin vin_source 0 {vdd}
Rvin vin_source vin 1

* b2 through a transfer: charge 0, step-up VIN, charge 0, inverse -2 VIN
Vb2 b2_source 0 pwl(0 0 50n 0 51n {vdd} 96n {vdd} 97n 0 150n 0 151n {-2*vdd} 196n {-2*vdd} 197n 0 200n 0 r=0)
Rb2 b2_source b2 20
Vgl vgl_source 0 {-(2*vdd-0.3)}
Rgl vgl_source vgl 50

* inverse phase from the VBST and VNEG shifters, 0.3 ns edges, 2 ns late on VNEG
Vch close_h_source 0 pwl(0 0 150.5n 0 150.8n {vbst} 195.5n {vbst} 195.8n 0 200n 0 r=0)
Rch close_h_source close_h 100
Vcb closeb_h_source 0 pwl(0 {vbst} 150.5n {vbst} 150.8n 0 195.5n 0 195.8n {vbst} 200n {vbst} r=0)
Rcb closeb_h_source closeb_h 100
Vcl close_l_source 0 pwl(0 {vneg} 152.5n {vneg} 152.8n 0 197.5n 0 197.8n {vneg} 200n {vneg} r=0)
Rcl close_l_source close_l 100

XW b2 0 well well_select
XS b2 vgl well gate close_h closeb_h close_l vbst vneg 0 vin switch_s9 wsw=250u ngsw=25 ck=5p

.control
set num_threads=1
tran 0.05n 1.2u uic
meas tran gate_closed_v max v(gate) from=1.16u to=1.195u
meas tran gate_deepest_v min v(gate) from=1.0u to=1.2u
meas tran gate_open_stepup_v min v(gate) from=1.055u to=1.095u
meas tran gate_open_charge_v min v(gate) from=1.105u to=1.145u
let gate_well = v(well) - v(gate)
meas tran gate_well_max_v max gate_well from=1.0u to=1.2u
.endc
.end
