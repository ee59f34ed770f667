* Hamcap S6, a2 to b1 in both transfers

* Closed while UP_H or INV_H is high, on a 3.2 V floating supply from VG9
* that is refreshed late in the inverse, with the well tied to VSS on
* INVL_H. The well is tied to VIN, early in a charge phase that follows
* an inverse and late in one that follows a step-up, while TIE6_HB is low,
* and held above ground by a follower from VIN while FLOOR is high.
.subckt switch_s6 A2 B1 W GATE UP_H INV_H INVL_H TIE6_HB FLOOR REFRESH VG9 VIN VBST VSS wsw=440u ngsw=44 cb=20p wfl=200u ngfl=40

* transfer phase, VBST level
XNP1 nor_mid UP_H VBST VBST sg13_hv_pmos w=6u l=0.45u
XNP2 trans_b INV_H nor_mid VBST sg13_hv_pmos w=6u l=0.45u
XNN1 trans_b UP_H VSS VSS sg13_hv_nmos w=2u l=0.45u
XNN2 trans_b INV_H VSS VSS sg13_hv_nmos w=2u l=0.45u
XIP trans trans_b VBST VBST sg13_hv_pmos w=8u l=0.45u
XIN trans trans_b VSS VSS sg13_hv_nmos w=4u l=0.45u

* well, max(a2, b1) on sel, then max(sel, 0)
* sel is a p+ node in the switch well, so it may go negative in the inverse
XSA sel B1 A2 W sg13_hv_pmos w=16u l=0.5u ng=4
XSB sel A2 B1 W sg13_hv_pmos w=16u l=0.5u ng=4
XW sel VSS W well_select
* In step-up a2 and b1 rise together and the cross-coupled pair sees no
* difference, so this device lifts the well with a2 whenever a2 is above
* a threshold. It is off in the inverse, where a2 is below the well. It
* also carries the opening gate charge at the end of the step-up.
XSG W VSS A2 W sg13_hv_pmos w=150u l=0.5u ng=15

* well ties
* The opening gate takes about 2.6 pC from the well at the end of the
* inverse, while the well sits at VSS. A follower from VIN, enabled by
* FLOOR (VDD level) outside the inverse, supplies it and lifts the well
* towards VDD less a threshold, just before the VIN tie takes it to VIN.
* 200 um: at 150 um the opening still pulled the well 36 mV below ground
* at ss_cold. Through a tie to VSS the same charge pulled it 0.12 to
* 0.18 V below (float_s6).
XF VIN FLOOR W VSS sg13_hv_nmos w={wfl} l=0.45u ng={ngfl}
* 30 um: the refresh in the inverse pulls the well through the bootstrap
* capacitor, 47 mV below ground at 10 um (ss_cold)
XTD W INVL_H VSS VSS sg13_hv_nmos w=30u l=0.6u ng=6
* The well goes down to 0 in the inverse, so the VIN tie is a pmos in the
* switch well with its gate at VBST while off. Its source junction on VIN
* is then forward-biased: 0.32 mA from VIN at tt, DC, well at 0.05 V.
XTV W TIE6_HB VIN W sg13_hv_pmos w=40u l=0.5u ng=8

* The driver's opening output has no tie to drive here. Bare, it rose
* 0.11 V above the well on the opening edge, 3.31 V from F (tt), so it
* keeps a 50 fF load.
XCOB W open_b cap_cmim w=5.8u l=5.8u
* The follower lifts the well by about 0.55 V (ff, -40 C) while S6 is
* still closed at the end of the inverse, and the closed gate must follow
* through the driver's output nmos, on charge that the bootstrap
* capacitor gives up. 20 pF and a 48 um output nmos of 0.45 um length:
* with 15 pF and 24 um of 0.6 um the gate fell 83 mV behind F and the
* bootstrap voltage grew by 41 mV, 3.345 V from gate to well with VG9 at
* -3.25 V; now 3.278 V (float_s6, ff, -40 C).
XD W F GATE open_b trans REFRESH VG9 VBST VSS float_driver_hv cb={cb} wref=8u ngref=2 wcas=3u ngcas=1 wn=48u ngn=8 lfn=0.45u

* 440 um: about 24 ohm in the inverse at ss_cold, terminals at -VIN
XS A2 GATE B1 W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

XWW W VSS cparasitic c={wsw*3e-10}
XWT trans VSS cparasitic c=10f
.ends switch_s6
