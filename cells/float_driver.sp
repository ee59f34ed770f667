* Hamcap floating gate driver for the pmos switches whose well moves

* Driver for a floating supply up to 2.4 V (S1 to S4). GATE is F while SET
* (VBST level) is high and W otherwise. F is refreshed from RAIL while REFRESH is at VSS.
* OPEN_B falls to F from the opening edge of the latch until GATE is back
* near W, for a tie that carries the opening gate charge.
.subckt float_driver W F GATE OPEN_B SET REFRESH RAIL VBST VSS cb=10p wp=30u ngp=6 wn=12u ngn=2 wref=10u ngref=2 cc=90f

* local kick pair, VBST level, so that both coupling capacitors move
* within one inverter delay of each other
XK1P kick_b SET VBST VBST sg13_hv_pmos w=2u l=0.45u
XK1N kick_b SET VSS VSS sg13_hv_nmos w=1u l=0.45u
XK2P kick kick_b VBST VBST sg13_hv_pmos w=4u l=0.45u
XK2N kick kick_b VSS VSS sg13_hv_nmos w=2u l=0.45u

* 90 fF coupling: with 30 fF the drawn latch's wiring (26 fF on IN, 17 fF
* on INB, extracted) kept it from flipping at every corner
XL kick kick_b in in_b W F float_latch cc={cc}

* buffer, tapered by about eight
XAP a in W W sg13_hv_pmos w=0.6u l=0.5u
XAN a in F F sg13_hv_nmos w=0.3u l=0.6u
XBP b a W W sg13_hv_pmos w=4u l=0.5u
XBN b a F F sg13_hv_nmos w=2u l=0.6u
XFP GATE b W W sg13_hv_pmos w={wp} l=0.5u ng={ngp}
XFN GATE b F F sg13_hv_nmos w={wn} l=0.6u ng={ngn}
* isolated p-well on F, sized for the latch's 0.3/40 um leak in one row
XISO F W VSS isolbox w=46u l=16u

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
