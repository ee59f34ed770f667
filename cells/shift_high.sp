* Hamcap level shifter, VDD logic into a high rail (VBST or VPOS)

* OUT follows IN and OUTB is its inverse, both swinging 0 to VH.
* LPMOS and LNMOS are the lengths of the devices that see VH: 0.45 um on VBST
* (below 2.5 V), 0.5 um and 0.6 um on VPOS, which reaches 3.15 V.
.subckt shift_high IN OUT OUTB VDD VH VSS lpmos=0.5u lnmos=0.6u

* input inverter
XIN in_b IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XIP in_b IN VDD VDD sg13_lv_pmos w=2u l=0.13u

* latch
* 6 um pull-downs at Vgs = VDD win against 1 um loads at Vgs = VH
XLN1 latch_b IN VSS VSS sg13_hv_nmos w=6u l={lnmos} ng=2
XLN2 latch in_b VSS VSS sg13_hv_nmos w=6u l={lnmos} ng=2
XLP1 latch_b latch VH VH sg13_hv_pmos w=1u l={lpmos}
XLP2 latch latch_b VH VH sg13_hv_pmos w=1u l={lpmos}

* output buffers, fanout of four into about 0.3 pF
XB1N out_1 latch VSS VSS sg13_hv_nmos w=2u l={lnmos}
XB1P out_1 latch VH VH sg13_hv_pmos w=4u l={lpmos}
XB2N OUT out_1 VSS VSS sg13_hv_nmos w=8u l={lnmos} ng=2
XB2P OUT out_1 VH VH sg13_hv_pmos w=16u l={lpmos} ng=4
XB3N outb_1 latch_b VSS VSS sg13_hv_nmos w=2u l={lnmos}
XB3P outb_1 latch_b VH VH sg13_hv_pmos w=4u l={lpmos}
XB4N OUTB outb_1 VSS VSS sg13_hv_nmos w=8u l={lnmos} ng=2
XB4P OUTB outb_1 VH VH sg13_hv_pmos w=16u l={lpmos} ng=4
.ends shift_high
