* Hamcap S1, a1 to VIN in the charge phase

* The source sits at VIN over the grounded substrate, which adds about
* 0.2 V to Vt, so the gate goes to VPOS rather than to VBST (finding 2 of
* the design review). OFF_H is the VPOS-level inverse of the charge phase.
.subckt switch_s1 A1 VIN GATE OFF_H VPOS VSS wsw=220u ngsw=22

* gate driver, VPOS domain
* 30 um pull-up charges about 0.6 pF of gate in under 1 ns
XDP GATE OFF_H VPOS VPOS sg13_hv_pmos w=30u l=0.5u ng=6
XDN GATE OFF_H VSS VSS sg13_hv_nmos w=16u l=0.6u ng=4

* switch
XS A1 GATE VIN VSS sg13_hv_nmos w={wsw} l=0.6u ng={ngsw}

* estimated wire load
XWG GATE VSS cparasitic c=30f
.ends switch_s1
