* Hamcap pmos switch on a floating driver, well floor above ground (S3, S4)

* T1 is the terminal that moves with the stack, T2 sits at VSS. TIE (late
* phase, VBST level) ties the well to VSS, and F is refreshed from RAIL
* after the tie. Outside the tie a follower from VIN, enabled by FLOOR (VDD
* level), holds the well a threshold below VDD, so the opening gate charge
* and the drain junction's pull in the inverse come from VIN rather than
* through a tie to ground.
.subckt switch_float T1 T2 W GATE SET TIE FLOOR REFRESH RAIL VIN VBST VSS wsw=400u ngsw=40 cb=10p wref=3u ngref=1 wtie=30u ngtie=3 wfl=80u ngfl=16

XW T1 T2 W well_select

* 400 um: about 22 ohm at a Vgs of 2.03 V at ss_cold
XS T1 GATE T2 W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

* the driver's opening output has no tie to drive here
XD W F GATE open_b SET REFRESH RAIL VBST VSS float_driver cb={cb} wref={wref} ngref={ngref}

* late tie
* The first refresh after power-up charges the whole bootstrap capacitor,
* so the refresh is kept narrow and the tie wide, to hold the well on T2.
* The tie lets go a nanosecond or two after TIE falls, after the refresh,
* whose chain into the rail is slower than TIE. 30 um: the refresh pulls
* the well 15 mV below ground through it, 20 um 22 mV (float_s3, tt).
XTE1 tie_b TIE VBST VBST sg13_hv_pmos w=1u l=0.45u
XTE2 tie_b TIE VSS VSS sg13_hv_nmos w=1u l=0.45u
XTE3 tie_on tie_b VBST VBST sg13_hv_pmos w=4u l=0.45u
XTE4 tie_on tie_b VSS VSS sg13_hv_nmos w=0.5u l=1u
XT W tie_on T2 VSS sg13_hv_nmos w={wtie} l=0.6u ng={ngtie}

* well floor
* A tie to ground can only hold the well a drop below ground while the
* opening gate (1.6 pC) or the falling drain pulls on it. The follower
* sources that charge from VIN and cannot sink, and with FLOOR at VDD the
* well above VDD less a threshold (step-up) turns it off. 80 um: 2 mA
* into a grounded well at ss_cold.
XF VIN FLOOR W VSS sg13_hv_nmos w={wfl} l=0.45u ng={ngfl}

* estimated n-well load, 0.3 fF per um of switch
XWW W VSS cparasitic c={wsw*3e-10}
.ends switch_float
