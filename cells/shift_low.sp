* Hamcap level shifters into the negative rails

* VDD logic into VSS to VNDD. OUT follows IN, OUTB is its inverse. The
* shifting stage spans VDD to VNDD (2.64 V at most). OUT falls and OUTB
* rises on the fast edge of the stage, about 1 ns after IN falls, so a
* refresh switch driven from OUT lets go first.
.subckt shift_low IN OUT OUTB VDD VNDD VSS ck=0 win=30u lload=1u

* input inverter
XIN in_b IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XIP in_b IN VDD VDD sg13_lv_pmos w=2u l=0.13u

* The inputs have only VDD of drive, so they are wide against long loads
XS IN in_b x x_b VDD VNDD float_shift win={win} wload=0.3u lload={lload} ck={ck}
XISO VNDD VSS VSS isolbox w=12u l=10u

* outputs between VSS and VNDD
XOP OUT x_b VSS VSS sg13_hv_pmos w=6u l=0.5u ng=2
XON OUT x_b VNDD VNDD sg13_hv_nmos w=3u l=0.6u
XBP OUTB x VSS VSS sg13_hv_pmos w=2u l=0.5u
XBN OUTB x VNDD VNDD sg13_hv_nmos w=1u l=0.6u

XWO OUT VSS cparasitic c=10f
.ends shift_low

* From a pair in a shallower negative domain (VSS to VNDD, or VSS to VNEG)
* into VSS to RAIL (VNEG, or VG9). Chained VDD, VNDD, VNEG, VG9, no device
* sees more than VSS to its own rail. OUT follows IN and falls fast.
.subckt shift_neg IN INB OUT OUTB RAIL VSS wp=30u ck=0 lload=1u cn=0

XS IN INB x x_b VSS RAIL float_shift win={wp} wload=0.3u lload={lload} ck={ck} cn={cn}
XISO RAIL VSS VSS isolbox w=12u l=10u

XOP OUT x_b VSS VSS sg13_hv_pmos w=6u l=0.5u ng=2
XON OUT x_b RAIL RAIL sg13_hv_nmos w=3u l=0.6u
XBP OUTB x VSS VSS sg13_hv_pmos w=2u l=0.5u
XBN OUTB x RAIL RAIL sg13_hv_nmos w=1u l=0.6u

XWO OUT VSS cparasitic c=10f
.ends shift_neg
