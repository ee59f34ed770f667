* Hamcap S1, a1 to VIN in the charge phase

* The source sits at VIN over the grounded substrate, which adds about
* 0.2 V to Vt, so the main device takes its gate from VGH, not VBST. A
* smaller device on VBST closes the loop while VGH is still low at start-up.
* OFF_H and OFF_B are the inverse charge phase at the VGH and VBST levels.
.subckt switch_s1 A1 VIN GATE GATE_B OFF_H OFF_B VGH VBST VSS wsw=220u ngsw=22 wstart=100u ngstart=10

* gate driver, VGH domain
* 30 um pull-up charges about 0.8 pF of gate in about 1 ns
XDP GATE OFF_H VGH VGH sg13_hv_pmos w=30u l=0.5u ng=6
XDN GATE OFF_H VSS VSS sg13_hv_nmos w=16u l=0.6u ng=4

* start-up gate driver, VBST domain, sized for about 0.3 pC of gate
XSP GATE_B OFF_B VBST VBST sg13_hv_pmos w=12u l=0.45u ng=2
XSN GATE_B OFF_B VSS VSS sg13_hv_nmos w=6u l=0.6u

* switches
* 300 um: about 19 ohm at Vgs 1.55 V, for the 25 ohm charge-loop target
* 100 um start-up device: carries C1's charge only while VGH is below VBST
XS A1 GATE VIN VSS sg13_hv_nmos w={wsw} l=0.6u ng={ngsw}
XSB A1 GATE_B VIN VSS sg13_hv_nmos w={wstart} l=0.6u ng={ngstart}

* estimated wire loads
XWG GATE VSS cparasitic c=30f
XWB GATE_B VSS cparasitic c=20f
.ends switch_s1
