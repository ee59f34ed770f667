* Hamcap floating gate driver for the pmos switches whose well moves

* Latch kicked through small capacitors from complementary VBST-level
* edges. SET rising with SETB falling closes it (IN to HIGH, INB to LOW). HIGH and LOW are
* the floating supply (a well W and its bootstrap node F, or VSS and a
* negative rail).
.subckt float_latch SET SETB IN INB HIGH LOW cc=30f cstore=0.4p

* coupling capacitors, bottom plates on the driven side
* 30 fF against about 12 fF on each latch node moves it by about 70 % of VBST
XCS IN SET cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}
XCR INB SETB cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}

* cross-coupled pair
* sized to hold a node against a 2 V well edge of 1 ns through 30 fF
XNI IN INB LOW LOW sg13_hv_nmos w=0.5u l=0.6u
XPB INB IN HIGH HIGH sg13_hv_pmos w=1u l=0.5u
XNB INB IN LOW LOW sg13_hv_nmos w=0.5u l=0.6u

* The closed state is held from a store that is refilled only while the
* latch is open, and a long nmos bleeds IN. If no opening edge arrives, the
* store runs down and the latch falls open after about half a microsecond.
XPI IN INB store HIGH sg13_hv_pmos w=1u l=0.5u
XPS store open_b HIGH HIGH sg13_hv_pmos w=0.3u l=0.5u
XOP open_b INB HIGH HIGH sg13_hv_pmos w=0.3u l=0.5u
XON open_b INB LOW LOW sg13_hv_nmos w=0.3u l=0.6u
XCST store HIGH cap_cmim w={sqrt(cstore/1.5e-3)} l={sqrt(cstore/1.5e-3)}
XLK IN HIGH LOW LOW sg13_hv_nmos w=0.3u l=40u
.ends float_latch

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

* Driver for a floating supply up to 2.4 V (S1 to S4). GATE is F while SET
* (VBST level) is high and W otherwise. F is refreshed from RAIL while REFRESH is at VSS.
* OPEN_B falls to F from the opening edge of the latch until GATE is back
* near W, for a tie that carries the opening gate charge.
.subckt float_driver W F GATE OPEN_B SET REFRESH RAIL VBST VSS cb=10p wp=30u ngp=6 wn=12u ngn=2 wref=10u ngref=2 cc=30f

* local kick pair, VBST level, so that both coupling capacitors move
* within one inverter delay of each other
XK1P kick_b SET VBST VBST sg13_hv_pmos w=2u l=0.45u
XK1N kick_b SET VSS VSS sg13_hv_nmos w=1u l=0.45u
XK2P kick kick_b VBST VBST sg13_hv_pmos w=4u l=0.45u
XK2N kick kick_b VSS VSS sg13_hv_nmos w=2u l=0.45u

XL kick kick_b in in_b W F float_latch cc={cc}

* buffer, tapered by about eight
XAP a in W W sg13_hv_pmos w=0.6u l=0.5u
XAN a in F F sg13_hv_nmos w=0.3u l=0.6u
XBP b a W W sg13_hv_pmos w=4u l=0.5u
XBN b a F F sg13_hv_nmos w=2u l=0.6u
XFP GATE b W W sg13_hv_pmos w={wp} l=0.5u ng={ngp}
XFN GATE b F F sg13_hv_nmos w={wn} l=0.6u ng={ngn}
XISO F W VSS isolbox w=24u l=14u

* opening detector, NOR of IN and GATE
XOP1 open_p in W W sg13_hv_pmos w=4u l=0.5u
XOP2 opening GATE open_p W sg13_hv_pmos w=4u l=0.5u
XON1 opening in F F sg13_hv_nmos w=1u l=0.6u
XON2 opening GATE F F sg13_hv_nmos w=1u l=0.6u
* drives about 0.3 pF of tie gate within half a nanosecond
XOBP OPEN_B opening W W sg13_hv_pmos w=4u l=0.5u
XOBN OPEN_B opening F F sg13_hv_nmos w=8u l=0.6u ng=2

* bootstrap capacitor, at least ten gate capacitances
XCB W F cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}

* refresh switch, isolated p-well on the rail
XRF F REFRESH RAIL RAIL sg13_hv_nmos w={wref} l=0.6u ng={ngref}
XISR RAIL VSS VSS isolbox w=8u l=8u

* estimated wire loads, bottom plate of the bootstrap capacitor on F
XWF F VSS cparasitic c={0.006*cb+10f}
XWG GATE VSS cparasitic c=40f
.ends float_driver

* Driver for a 3.2 V floating supply (S6 and S9). A VBST kick cannot flip
* a latch across 3.2 V, so the latch sits on W and a node MID an nmos
* threshold above F, and a DC shifter brings its state down to F.
.subckt float_driver_hv W F GATE OPEN_B SET REFRESH RAIL VBST VSS cb=15p wp=30u ngp=6 wn=12u ngn=2 wref=6u ngref=2 wcas=6u ngcas=2 cc=90f

* MID, one nmos threshold above F, so that the latch still spans more
* than a volt after the bootstrap capacitor has given up two closings
* 0.4 uA from W; the capacitor to W carries MID through the well edges
XMB mid F W W sg13_hv_pmos w=0.3u l=20u
XMD mid mid F F sg13_hv_nmos w=1u l=0.6u
XMC W mid cap_cmim w=11.5u l=11.5u

* local kick pair, VBST level, so that both coupling capacitors move
* within one inverter delay of each other
XK1P kick_b SET VBST VBST sg13_hv_pmos w=2u l=0.45u
XK1N kick_b SET VSS VSS sg13_hv_nmos w=1u l=0.45u
XK2P kick kick_b VBST VBST sg13_hv_pmos w=4u l=0.45u
XK2N kick kick_b VSS VSS sg13_hv_nmos w=2u l=0.45u

XL kick kick_b in in_b W mid float_latch cc={cc}
XISL mid W VSS isolbox w=10u l=8u

XS in in_b x x_b W F float_shift_kick win=4u lload=4u ck=15f

* two stages from the fast opening edge of the shifter
XBP b x_b W W sg13_hv_pmos w=4u l=0.5u
XBN b x_b F F sg13_hv_nmos w=2u l=0.6u
XFP GATE b W W sg13_hv_pmos w={wp} l=0.5u ng={ngp}
XFN GATE b F F sg13_hv_nmos w={wn} l=0.6u ng={ngn}
XISO F W VSS isolbox w=24u l=14u

* opening detector, as in float_driver but from the latch node IN, which
* sits at MID while open, so the pull-down on B is kept weak
XOP1 open_p in W W sg13_hv_pmos w=8u l=0.5u
XOP2 opening GATE open_p W sg13_hv_pmos w=8u l=0.5u
* open_p floats once IN rises, and the edge coupled through XOP1 would
* lift it a diode above W, 3.5 V from OPENING
XCOP open_p W cap_cmim w=2.6u l=2.6u
XON1 opening b F F sg13_hv_nmos w=0.3u l=6u
XON2 opening GATE F F sg13_hv_nmos w=1u l=0.6u
* drives about 0.3 pF of tie gate within half a nanosecond
XOBP OPEN_B opening W W sg13_hv_pmos w=4u l=0.5u
XOBN OPEN_B opening F F sg13_hv_nmos w=8u l=0.6u ng=2

XCB W F cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}

* refresh switch, cascoded. Until the first refresh F sits at W, which is
* above VSS (S6 reaches 2 VIN in step-up if its first refresh comes in an
* inverse), so a single device would see more than 3.3 V from VG9. The
* cascode, gated from VSS in its own p-well, keeps the rail-side device
* below 2.6 V. In saturation it also limits the current of the first
* refresh after power-up, which the well tie must carry.
XRF ref_mid REFRESH RAIL RAIL sg13_hv_nmos w={wref} l=0.6u ng={ngref}
XRC F VSS ref_mid ref_mid sg13_hv_nmos w={wcas} l=0.6u ng={ngcas}
XISC ref_mid VSS VSS isolbox w=8u l=8u
XISR RAIL VSS VSS isolbox w=8u l=8u

XWF F VSS cparasitic c={0.006*cb+10f}
XWG GATE VSS cparasitic c=40f
.ends float_driver_hv
