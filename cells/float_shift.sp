* Hamcap DC shifter between two domains that share their top rail

* DC shifter from a pair swinging between HIGH and a level above LOW down to
* HIGH and LOW. X follows A and XB follows AB. XB rises fast when A falls,
* X rises fast when AB falls.
.subckt float_shift A AB X XB HIGH LOW win=6u wload=0.3u lload=4u
* 6 um inputs at about 1.5 V of drive win against 0.3/4 um loads at 3.2 V
XP1 XB A HIGH HIGH sg13_hv_pmos w={win} l=0.5u
XP2 X AB HIGH HIGH sg13_hv_pmos w={win} l=0.5u
XN1 XB X LOW LOW sg13_hv_nmos w={wload} l={lload}
XN2 X XB LOW LOW sg13_hv_nmos w={wload} l={lload}
* The inputs swing less than HIGH to LOW, so while the supply first comes
* up the loads regenerate before the inputs can hold the pair. These
* capacitors make it wake with X on LOW.
XCW1 X LOW cap_cmim w=3.65u l=3.65u
XCW2 XB HIGH cap_cmim w=3.65u l=3.65u
.ends float_shift
