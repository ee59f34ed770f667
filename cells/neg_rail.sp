* Hamcap VNEG rail, cross-coupled inverting doubler driven from VBST

* VNEG sits about one VBST below ground and feeds the floating supplies of
* S3 and S4 and the shifters into the negative rails, so their charge comes
* from VBST and never from VGL. The isolated p-well of the output pair sits
* on VNEG, its n-well on VSS.
.subckt neg_rail PC VDD VBST VNEG VSS ic=1e10

* PC into the VBST domain
XIN pc_b PC VSS VSS sg13_lv_nmos w=1u l=0.13u
XIP pc_b PC VDD VDD sg13_lv_pmos w=2u l=0.13u
XSN1 shift_b PC VSS VSS sg13_hv_nmos w=4u l=0.45u
XSN2 shift pc_b VSS VSS sg13_hv_nmos w=4u l=0.45u
XSP1 shift_b shift VBST VBST sg13_hv_pmos w=1u l=0.45u
XSP2 shift shift_b VBST VBST sg13_hv_pmos w=1u l=0.45u

* plate drivers, VBST domain
XD1N1 drive_1 shift VSS VSS sg13_hv_nmos w=4u l=0.45u
XD1P1 drive_1 shift VBST VBST sg13_hv_pmos w=8u l=0.45u
XD1N2 plate_1 drive_1 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XD1P2 plate_1 drive_1 VBST VBST sg13_hv_pmos w=40u l=0.45u ng=8
XD2N1 drive_2 shift_b VSS VSS sg13_hv_nmos w=4u l=0.45u
XD2P1 drive_2 shift_b VBST VBST sg13_hv_pmos w=8u l=0.45u
XD2N2 plate_2 drive_2 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XD2P2 plate_2 drive_2 VBST VBST sg13_hv_pmos w=40u l=0.45u ng=8

* flying capacitors, 30 pF each
XC1 plate_1 fly_1 cap_cmim w=141.4u l=141.4u
XC2 plate_2 fly_2 cap_cmim w=141.4u l=141.4u

* ground clamps, pmos in grounded wells
XP1 fly_1 fly_2 VSS VSS sg13_hv_pmos w=20u l=0.45u ng=4
XP2 fly_2 fly_1 VSS VSS sg13_hv_pmos w=20u l=0.45u ng=4

* output devices, nmos in an isolated p-well on VNEG
XN1 fly_1 fly_2 VNEG VNEG sg13_hv_nmos w=20u l=0.45u ng=4
XN2 fly_2 fly_1 VNEG VNEG sg13_hv_nmos w=20u l=0.45u ng=4
XISO VNEG VSS VSS isolbox w=20u l=10u

* hold, 10 pF
XCH VNEG VSS cap_cmim w=81.6u l=81.6u ic={ic}

* bottom plates and wiring
XWP1 plate_1 VSS cparasitic c=0.18p
XWP2 plate_2 VSS cparasitic c=0.18p
XWF1 fly_1 VSS cparasitic c=30f
XWF2 fly_2 VSS cparasitic c=30f
.ends neg_rail
