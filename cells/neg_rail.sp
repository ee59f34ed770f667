* Hamcap VNEG rail, cross-coupled inverting doubler driven from VBST

* VNEG sits about one VBST below ground. It is the low rail of the S9 kick
* driver and of the VNEG-domain shifters, so their charge comes from VBST
* and VIN rather than from VGL. CK and CKB are VBST-level clocks.
.subckt neg_rail CK CKB VBST VNEG VSS NW

* plate drivers, VBST domain
XD1N1 drive_1 CK VSS VSS sg13_hv_nmos w=4u l=0.45u
XD1P1 drive_1 CK VBST VBST sg13_hv_pmos w=8u l=0.45u ng=2
XD1N2 plate_1 drive_1 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XD1P2 plate_1 drive_1 VBST VBST sg13_hv_pmos w=40u l=0.45u ng=8
XD2N1 drive_2 CKB VSS VSS sg13_hv_nmos w=4u l=0.45u
XD2P1 drive_2 CKB VBST VBST sg13_hv_pmos w=8u l=0.45u ng=2
XD2N2 plate_2 drive_2 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
XD2P2 plate_2 drive_2 VBST VBST sg13_hv_pmos w=40u l=0.45u ng=8

* flying capacitors, 10 pF each, for about 40 uA of load
XC1 plate_1 fly_1 cap_cmim w=81.6u l=81.6u
XC2 plate_2 fly_2 cap_cmim w=81.6u l=81.6u

* ground clamps, pmos in grounded wells
XP1 fly_1 fly_2 VSS VSS sg13_hv_pmos w=20u l=0.5u ng=4
XP2 fly_2 fly_1 VSS VSS sg13_hv_pmos w=20u l=0.5u ng=4

* output devices, nmos in an isolated p-well on VNEG
XN1 fly_1 fly_2 VNEG VNEG sg13_hv_nmos w=20u l=0.6u ng=4
XN2 fly_2 fly_1 VNEG VNEG sg13_hv_nmos w=20u l=0.6u ng=4
XISO VNEG NW VSS isolbox w=40u l=20u

* hold, 10 pF
XCH VSS VNEG cap_cmim w=81.6u l=81.6u

* wiring
XWF1 fly_1 VSS cparasitic c=50f
XWF2 fly_2 VSS cparasitic c=50f
.ends neg_rail
