* Hamcap S9, b2 to VGL in the inverse

* Closed while INV_H is high, on a 3.2 V floating supply from VG9 whose
* refresh stays on through the inverse. LATE_H ties the well to VSS late in
* the charge phase, so it is at 0 before the refresh.
.subckt switch_s9 B2 VGL W GATE INV_H INVB_H LATE_H REFRESH VG9 VSS wsw=270u ngsw=27 cb=30p

XW B2 VSS W well_select
* ties to VSS, late in the charge and through the inverse, where the
* refresh pulls on the well through the bootstrap capacitor
XT W LATE_H VSS VSS sg13_hv_nmos w=4u l=0.6u
XTI W INV_H VSS VSS sg13_hv_nmos w=20u l=0.6u ng=4
* S9 opens only at the end of the inverse, with its well on VSS, and the
* opening gate charge comes from VSS through this pmos
XTO W open_b VSS W sg13_hv_pmos w=60u l=0.5u ng=6

* 10 um refresh and cascode: about 0.35 kohm from VG9, so the gate is back
* on the rail a few ns after the closing
* The bootstrap capacitor is 30 pF, about 20 gate capacitances, because
* the closing starts some 9 ns before the refresh is back on and the gate
* must stay below -3.1 V from the start. S9's well follows b2, which S5
* lifts from VIN, so this capacitance costs nothing on VGH.
XD W F GATE open_b INV_H INVB_H REFRESH VG9 VSS float_driver_hv cb={cb} wref=10u ngref=2

* 270 um: 200 ohm at ss_cold with the gate at -3.1 V and VGL at -1.55 V
XS B2 GATE VGL W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

XWW W VSS cparasitic c={wsw*3e-10}
.ends switch_s9
