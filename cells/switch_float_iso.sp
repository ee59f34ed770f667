* Hamcap pmos switch on a floating driver with its ties on VIN (S1, S2)

* T1 is the terminal that moves with the stack, T2 sits at VIN. TIE (late
* phase) and TIE_INV (inverse), both VBST level, tie the well to T2 from an
* isolated p-well on T2, and F is refreshed from RAIL after the late tie.
.subckt switch_float_iso T1 T2 W GATE SET TIE TIE_INV REFRESH RAIL VBST VSS wsw=400u ngsw=40 cb=10p wref=10u ngref=2 wtie=20u

XW T1 T2 W well_select

* 400 um: about 22 ohm at a Vgs of 2.03 V at ss_cold
XS T1 GATE T2 W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

XD W F GATE open_b SET REFRESH RAIL VBST VSS float_driver cb={cb} wref={wref} ngref={ngref}

* ties, late in the charge and through the inverse
* In the inverse the other plate pulls T1 down by VIN within a nanosecond,
* and the drain junction of the switch would drag the well below T2.
* The late tie lets go a few ns after TIE falls, after the refresh,
* whose chain into the rail is slower than TIE.
XTE1 tie_b TIE VBST VBST sg13_hv_pmos w=1u l=0.45u
XTE2 tie_b TIE VSS VSS sg13_hv_nmos w=1u l=0.45u
XTE3 tie_on tie_b VBST VBST sg13_hv_pmos w=4u l=0.45u
XTE4 tie_on tie_b VSS VSS sg13_hv_nmos w=0.5u l=2u
XT W tie_on T2 T2 sg13_hv_nmos w={wtie} l=0.6u ng=2
XTI W TIE_INV T2 T2 sg13_hv_nmos w={wtie} l=0.6u ng=2
XIT T2 VBST VSS isolbox w=14u l=10u

* The opening gate takes about 1.6 pC from the well, which would pull it
* 0.8 V below T2, so the well is held on T2 while the gate rises.
* 100 um: about 90 ohm at ss_cold
XTO W open_b T2 W sg13_hv_pmos w=100u l=0.5u ng=10

* estimated n-well load, 0.3 fF per um of switch
XWW W VSS cparasitic c={wsw*3e-10}
.ends switch_float_iso
