* Hamcap level shifters into the negative rails

* VDD logic into VSS to VNDD. OUT follows IN, OUTB is its inverse. The
* shifting stage spans VDD to VNDD (2.64 V at most). OUT falls and OUTB
* rises on the fast edge of the stage, about 1 ns after IN falls, so a
* refresh switch driven from OUT lets go first.
.subckt shift_low IN OUT OUTB VDD VNDD VSS win=30u lload=1u

* input inverter
XIN in_b IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XIP in_b IN VDD VDD sg13_lv_pmos w=2u l=0.13u

* The inputs have only VDD of drive, so they are wide against long loads
XS IN in_b x x_b VDD VNDD float_shift win={win} wload=0.3u lload={lload}
XISO VNDD VSS VSS isolbox w=12u l=10u

* outputs between VSS and VNDD
XOP OUT x_b VSS VSS sg13_hv_pmos w=6u l=0.5u ng=2
XON OUT x_b VNDD VNDD sg13_hv_nmos w=3u l=0.6u
XBP OUTB x VSS VSS sg13_hv_pmos w=2u l=0.5u
XBN OUTB x VNDD VNDD sg13_hv_nmos w=1u l=0.6u

XWO OUT VSS cparasitic c=10f
.ends shift_low

* As shift_low, with OUT high while either input is high
.subckt shift_low2 IN1 IN2 OUT OUTB VDD VNDD VSS

* input OR
XN1 in_nor IN1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XN2 in_nor IN2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1 nor_mid IN1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XP2 in_nor IN2 nor_mid VDD sg13_lv_pmos w=4u l=0.13u
XOP in_or in_nor VDD VDD sg13_lv_pmos w=2u l=0.13u
XON in_or in_nor VSS VSS sg13_lv_nmos w=1u l=0.13u

XS in_or OUT OUTB VDD VNDD VSS shift_low
.ends shift_low2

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

XWO OUT VSS cparasitic c=10f
.ends shift_neg

* As shift_neg, with speed-up capacitors in the shifting stage
.subckt shift_neg_kick IN INB OUT OUTB RAIL VSS wp=12u lload=1u ck=10f

XS IN INB x x_b VSS RAIL float_shift_kick win={wp} wload=0.3u lload={lload} ck={ck}
XISO RAIL VSS VSS isolbox w=12u l=10u

XOP OUT x_b VSS VSS sg13_hv_pmos w=6u l=0.5u ng=2
XON OUT x_b RAIL RAIL sg13_hv_nmos w=3u l=0.6u
XBP OUTB x VSS VSS sg13_hv_pmos w=2u l=0.5u
XBN OUTB x RAIL RAIL sg13_hv_nmos w=1u l=0.6u

XWO OUT VSS cparasitic c=10f
.ends shift_neg_kick
