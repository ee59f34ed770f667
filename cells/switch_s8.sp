* Hamcap S8, a1 to ground in inverse

* OFF_H is the VBST-level inverse of the inverse phase.
.subckt switch_s8 A1 GATE OFF_H VBST VSS wsw=60u ngsw=6

* gate driver, VBST domain
* 12 um charges the 0.3 pC gate within about 1 ns
XDP GATE OFF_H VBST VBST sg13_hv_pmos w=12u l=0.45u ng=2
XDN GATE OFF_H VSS VSS sg13_hv_nmos w=6u l=0.6u

* switch, 60 um: about 48 ohm at Vgs = VBST, the 50 ohm transfer target
XS A1 GATE VSS VSS sg13_hv_nmos w={wsw} l=0.6u ng={ngsw}

* estimated wire load
XWG GATE VSS cparasitic c=20f
.ends switch_s8
