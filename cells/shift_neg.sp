* Hamcap level shifter between two negative rails

* From a pair in a shallower negative domain (VSS to VNDD, or VSS to VNEG)
* into VSS to RAIL (VNEG, or VG9). Chained VDD, VNDD, VNEG, VG9, no device
* sees more than VSS to its own rail. OUT follows IN and falls fast.
.subckt shift_neg IN INB OUT OUTB RAIL VSS wp=30u lload=1u

XS IN INB x x_b VSS RAIL float_shift win={wp} wload=0.3u lload={lload}
XISO RAIL VSS VSS isolbox w=12u l=10u

XOP OUT x_b VSS VSS sg13_hv_pmos w=6u l=0.5u ng=2
XON OUT x_b RAIL RAIL sg13_hv_nmos w=3u l=0.6u
XBP OUTB x VSS VSS sg13_hv_pmos w=2u l=0.5u
XBN OUTB x RAIL RAIL sg13_hv_nmos w=1u l=0.6u

* Lightly loaded outputs overshoot VSS through the Miller charge of
* their inverters: OUTB bare reached 3.32 V from the VG9 rail, OUT with
* 10 fF 3.30 V (ss_cold, VIN 1.05 V, VDD 1.32 V)
XWO OUT VSS cparasitic c=20f
XWOB OUTB VSS cparasitic c=10f
.ends shift_neg
