* Hamcap S9, b2 to VGL in the inverse

* Closed while INV_H is high, on a 3.2 V floating supply from VG9. The
* refresh (REFRESH at VSS) runs late in every charge phase, after LATE_H
* has tied the well to VSS, and through the inverse, so the supply is full
* before the first step-up and before every closing.
.subckt switch_s9 B2 VGL W GATE INV_H LATE_H REFRESH VG9 VBST VSS wsw=270u ngsw=27 cb=10p

XW B2 VSS W well_select
* ties to VSS, late in the charge and through the inverse, where the
* refresh pulls on the well through the bootstrap capacitor. The late tie
* lets go a few ns after LATE_H falls, after the refresh, whose chain
* into VG9 is slower than LATE_H. A tie that let go first left the first
* refresh pulling the well below VSS.
XTE1 tie_b LATE_H VBST VBST sg13_hv_pmos w=1u l=0.45u
XTE2 tie_b LATE_H VSS VSS sg13_hv_nmos w=1u l=0.45u
XTE3 tie_on tie_b VBST VBST sg13_hv_pmos w=4u l=0.45u
XTE4 tie_on tie_b VSS VSS sg13_hv_nmos w=0.5u l=2u
XT W tie_on VSS VSS sg13_hv_nmos w=20u l=0.6u ng=4
* 40 um: the drain falling into the inverse pulled the well 0.12 V below
* ground through 20 um and 66 mV through 40 um, and the lowest level was
* no better with 80 um (float_s9, tt)
XTI W INV_H VSS VSS sg13_hv_nmos w=40u l=0.6u ng=8
* S9 opens only at the end of the inverse, with its well on VSS, and the
* opening gate charge comes from VSS through this pmos. 150 um: 60 mV
* below ground at the opening against 94 mV at 60 um (tt). A follower from
* VIN here, on outside the inverse and the late tie, put 3.30 V across the
* driver at ss_cold and stopped the solver at the first refresh after
* power-up at tt and ff_hot.
XTO W open_b VSS W sg13_hv_pmos w=150u l=0.5u ng=15

* 8 um refresh with a narrow cascode, which limits the current of the
* first refresh after power-up to what XT can carry. With 30 pF of
* bootstrap capacitor that first refresh pulled the well below VSS.
XD W F GATE open_b INV_H REFRESH VG9 VBST VSS float_driver_hv cb={cb} wref=8u ngref=2 wcas=3u ngcas=1

* 270 um: 200 ohm at ss_cold with the gate at -3.1 V and VGL at -1.55 V
XS B2 GATE VGL W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

XWW W VSS cparasitic c={wsw*3e-10}
.ends switch_s9
