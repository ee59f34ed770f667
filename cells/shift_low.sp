* Hamcap level shifter, VDD logic into VNDD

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
