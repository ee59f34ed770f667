* Hamcap VPOS selector, the higher of VGH and VBST

* VBST comes up first and carries VPOS until VGH passes it. In the dead
* band near VGH = VBST both devices are off and the hold capacitor
* carries the S1 and S7 drivers (finding 8 of the design review).
.subckt supply_select VGH VBST VPOS VSS
* 20 um: VPOS recharges about 3 pC of driver charge within one phase
XPH VPOS VBST VGH VPOS sg13_hv_pmos w=20u l=0.5u ng=4
XPB VPOS VGH VBST VPOS sg13_hv_pmos w=20u l=0.5u ng=4
* hold, 20 pF: 3 pC of driver charge moves VPOS by about 150 mV
XCH VPOS VSS cap_cmim w=115.5u l=115.5u
.ends supply_select
