* Hamcap well selector, two inputs

* Each device hands the well to its own input once that input leads the
* other by a threshold. Inside that band the source junctions of the
* switch hold the well a diode below the higher input.
.subckt well_select A B W
* 16 um: carries the well's displacement current during 2 V edges of a few ns
XPA W B A W sg13_hv_pmos w=16u l=0.5u ng=4
XPB W A B W sg13_hv_pmos w=16u l=0.5u ng=4
.ends well_select
