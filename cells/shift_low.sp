* Hamcap level shifter, VDD logic into the VSS to VNEG domain

* OUT follows IN and OUTB is its inverse, both swinging VNEG to VSS. The
* latch runs from VDD down to VNEG, 3.2 V at tt, with pmos pull-ups and
* cross-coupled nmos in an isolated p-well on VNEG. The output buffers run
* from VSS to VNEG.
.subckt shift_low IN OUT OUTB VDD VNEG VSS NW

* input inverter
XIN in_b IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XIP in_b IN VDD VDD sg13_lv_pmos w=2u l=0.13u

* pull-ups, 30 um against 3 um long latch devices: the latch sees 3.2 V of gate
* drive and the pull-ups only VDD
XP1 node_1 in_b VDD VDD sg13_hv_pmos w=30u l=0.45u ng=6
XP2 node_2 IN VDD VDD sg13_hv_pmos w=30u l=0.45u ng=6

* latch, isolated nmos
XN1 node_1 node_2 VNEG VNEG sg13_hv_nmos w=0.4u l=3u
XN2 node_2 node_1 VNEG VNEG sg13_hv_nmos w=0.4u l=3u

* output buffers between VSS and VNEG
* Each output is taken through three stages from the latch node whose rising
* edge makes its falling edge, because the pmos pull-ups flip the latch in
* about 1 ns while the weak latch nmos take about 3 ns. OUT and OUTB fall
* fast and rise late, so S9 and SQ let go quickly at the end of inverse.
XB1P out_1 node_2 VSS VSS sg13_hv_pmos w=2u l=0.5u
XB1N out_1 node_2 VNEG VNEG sg13_hv_nmos w=1u l=0.6u
XB2P out_2 out_1 VSS VSS sg13_hv_pmos w=6u l=0.5u
XB2N out_2 out_1 VNEG VNEG sg13_hv_nmos w=3u l=0.6u
XB3P OUT out_2 VSS VSS sg13_hv_pmos w=16u l=0.5u ng=4
XB3N OUT out_2 VNEG VNEG sg13_hv_nmos w=8u l=0.6u ng=2
XB4P outb_1 node_1 VSS VSS sg13_hv_pmos w=2u l=0.5u
XB4N outb_1 node_1 VNEG VNEG sg13_hv_nmos w=1u l=0.6u
XB5P outb_2 outb_1 VSS VSS sg13_hv_pmos w=6u l=0.5u
XB5N outb_2 outb_1 VNEG VNEG sg13_hv_nmos w=3u l=0.6u
XB6P OUTB outb_2 VSS VSS sg13_hv_pmos w=16u l=0.5u ng=4
XB6N OUTB outb_2 VNEG VNEG sg13_hv_nmos w=8u l=0.6u ng=2

* isolated p-well of the nmos above
XISO VNEG NW VSS isolbox w=30u l=20u
.ends shift_low
