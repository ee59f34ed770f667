* Hamcap S7, a1 to VGH in step-up

* The gate goes to ground to close and to VGH to open. ON_H is the
* VGH-level step-up phase.
.subckt switch_s7 A1 VGH W GATE ON_H VSS wsw=160u ngsw=16

* gate driver, VGH domain
* 16 um each way moves about 0.8 pC of gate within 1 ns; L for 3.15 V
XDP GATE ON_H VGH VGH sg13_hv_pmos w=16u l=0.5u ng=4
XDN GATE ON_H VSS VSS sg13_hv_nmos w=16u l=0.6u ng=4

* switch, 160 um: about 45 ohm at Vgs -2.55 V, the 50 ohm transfer target
XS A1 GATE VGH W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

* estimated wire load
XWG GATE VSS cparasitic c=30f
.ends switch_s7
