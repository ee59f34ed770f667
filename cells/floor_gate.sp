* Hamcap well floor enable, VDD logic

* Y is high, at VDD, while A and B are both low. It drives the gates of the
* VIN followers that lift the wells of S3, S4 and S6 outside their ties.
* VDD less an nmos threshold sits below VIN at every corner, so a follower
* can never pull a well down to VIN.
.subckt floor_gate A B Y VDD VSS wp=16u ngp=4 wn=2u

* wide series pmos: follower gates that rose over 3 ns missed S3's
* opening at ss_cold (float_s3)
XPA mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XPB Y B mid VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
* 2 um nmos: the followers turn off as a charge phase or an inverse
* begins, and no tie closes on the well until the late phase 4 ns later
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u

XWY Y VSS cparasitic c=20f
.ends floor_gate
