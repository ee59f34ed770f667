* Hamcap VBST rail, cross-coupled doubler from VIN on the logic clock

.subckt boost_rail PC VIN VDD VBST VSS ic=1e10

* plate drivers, VDD domain, tapered by about five
* Both plates come from PC, one inverter apart, so they are always
* complementary. Left low or high together in a phase gap, both charge
* devices or both output devices would conduct backwards.
XPCN pc_b PC VSS VSS sg13_lv_nmos w=1u l=0.13u
XPCP pc_b PC VDD VDD sg13_lv_pmos w=2u l=0.13u
XD1N1 drive_1a PC VSS VSS sg13_lv_nmos w=2u l=0.13u
XD1P1 drive_1a PC VDD VDD sg13_lv_pmos w=4u l=0.13u
XD1N2 drive_1b drive_1a VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XD1P2 drive_1b drive_1a VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
XD1N3 plate_1 drive_1b VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10
XD1P3 plate_1 drive_1b VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20
XD2N1 drive_2a pc_b VSS VSS sg13_lv_nmos w=2u l=0.13u
XD2P1 drive_2a pc_b VDD VDD sg13_lv_pmos w=4u l=0.13u
XD2N2 drive_2b drive_2a VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XD2P2 drive_2b drive_2a VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
XD2N3 plate_2 drive_2b VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10
XD2P3 plate_2 drive_2b VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20

* flying capacitors, 80 pF each
XC1 fly_1 plate_1 cap_cmim w=231u l=231u
XC2 fly_2 plate_2 cap_cmim w=231u l=231u

* cross-coupled charge devices from VIN
* Both switch pairs see only VDD of gate drive, about 1.1 V at ss_cold,
* so they are wide: 160 um and 200 um keep the doubler's switch loss
* below its 1 kohm of charge-sharing loss.
XN1 fly_1 fly_2 VIN VSS sg13_hv_nmos w=160u l=0.45u ng=32
XN2 fly_2 fly_1 VIN VSS sg13_hv_nmos w=160u l=0.45u ng=32

* cross-coupled output devices
XP1 VBST fly_2 fly_1 VBST sg13_hv_pmos w=200u l=0.45u ng=40
XP2 VBST fly_1 fly_2 VBST sg13_hv_pmos w=200u l=0.45u ng=40

* hold, 20 pF
XCH VBST VSS cap_cmim w=115.5u l=115.5u ic={ic}

* bottom plates and wiring
XWP1 plate_1 VSS cparasitic c=0.5p
XWP2 plate_2 VSS cparasitic c=0.5p
XWF1 fly_1 VSS cparasitic c=50f
XWF2 fly_2 VSS cparasitic c=50f
.ends boost_rail
