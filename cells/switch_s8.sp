* Hamcap S8, a1 to ground in inverse

* OFF_H is the VBST-level inverse of the inverse phase.
.subckt switch_s8 A1 GATE OFF_H VBST VSS wsw=120u ngsw=12

* gate driver, VBST domain
* 12 um charges the 0.6 pC gate within about 2 ns
XDP GATE OFF_H VBST VBST sg13_hv_pmos w=12u l=0.45u ng=2
XDN GATE OFF_H VSS VSS sg13_hv_nmos w=6u l=0.6u

* switch, 120 um: about 25 ohm at Vgs = VBST at ss_cold; 60 um measured
* 80 ohm at ss_hot, where the hot mobility loss outweighs the threshold
XS A1 GATE VSS VSS sg13_hv_nmos w={wsw} l=0.6u ng={ngsw}

* estimated wire load
XWG GATE VSS cparasitic c=20f
.ends switch_s8
