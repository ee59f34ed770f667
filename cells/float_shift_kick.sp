* Hamcap DC shifter with speed-up capacitors

* As float_shift, with each output kicked by its own input for speed
.subckt float_shift_kick A AB X XB HIGH LOW win=6u wload=0.3u lload=4u ck=10f
XP1 XB A HIGH HIGH sg13_hv_pmos w={win} l=0.5u
XP2 X AB HIGH HIGH sg13_hv_pmos w={win} l=0.5u
XN1 XB X LOW LOW sg13_hv_nmos w={wload} l={lload}
XN2 X XB LOW LOW sg13_hv_nmos w={wload} l={lload}
XK1 X A cap_cmim w={sqrt(ck/1.5e-3)} l={sqrt(ck/1.5e-3)}
XK2 XB AB cap_cmim w={sqrt(ck/1.5e-3)} l={sqrt(ck/1.5e-3)}
XCW1 X LOW cap_cmim w=3.65u l=3.65u
XCW2 XB HIGH cap_cmim w=3.65u l=3.65u
.ends float_shift_kick
