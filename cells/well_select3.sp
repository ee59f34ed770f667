* Hamcap well selector, two inputs and ground

* As the two-input selector, plus a series pair that ties the well to
* ground only while both inputs sit a threshold below it. The pair is in
* series so that one negative input alone can never short the other to
* ground.
.subckt well_select3 A B W VSS
XPA W B A W sg13_hv_pmos w=16u l=0.5u ng=4
XPB W A B W sg13_hv_pmos w=16u l=0.5u ng=4
XPG1 ground_mid A VSS W sg13_hv_pmos w=16u l=0.5u ng=4
XPG2 W B ground_mid W sg13_hv_pmos w=16u l=0.5u ng=4
.ends well_select3
