* Hamcap VNDD rail, cross-coupled inverting doubler from VDD

* Every device sees at most VDD, so the switches are thin-oxide and keep
* their drive at VDD 1.08 V. The isolated p-well of the output pair sits on
* VNDD, its n-well on VSS.
.subckt ndd_rail PC VDD VNDD VSS ic=1e10

* plate drivers, one inverter apart so that the plates stay complementary
* The first stages are small on purpose. Faster plate edges kicked the
* plates past VDD at ff_hot, beyond the 1.32 V rating of the drivers.
XPCN pc_b PC VSS VSS sg13_lv_nmos w=2u l=0.13u
XPCP pc_b PC VDD VDD sg13_lv_pmos w=4u l=0.13u
XD1N1 drive_1 PC VSS VSS sg13_lv_nmos w=1u l=0.13u
XD1P1 drive_1 PC VDD VDD sg13_lv_pmos w=2u l=0.13u
XD1N2 plate_1 drive_1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XD1P2 plate_1 drive_1 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
XD2N1 drive_2 pc_b VSS VSS sg13_lv_nmos w=1u l=0.13u
XD2P1 drive_2 pc_b VDD VDD sg13_lv_pmos w=2u l=0.13u
XD2N2 plate_2 drive_2 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XD2P2 plate_2 drive_2 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4

* flying capacitors, 30 pF each
XC1 plate_1 fly_1 cap_cmim w=141.4u l=141.4u
XC2 plate_2 fly_2 cap_cmim w=141.4u l=141.4u

* ground clamps
XP1 fly_1 fly_2 VSS VSS sg13_lv_pmos w=20u l=0.13u ng=4
XP2 fly_2 fly_1 VSS VSS sg13_lv_pmos w=20u l=0.13u ng=4

* output devices in an isolated p-well on VNDD
XN1 fly_1 fly_2 VNDD VNDD sg13_lv_nmos w=10u l=0.13u ng=2
XN2 fly_2 fly_1 VNDD VNDD sg13_lv_nmos w=10u l=0.13u ng=2
XISO VNDD VSS VSS isolbox w=20u l=10u

* hold, 20 pF
XCH VNDD VSS cap_cmim w=115.5u l=115.5u ic={ic}

* bottom plates and wiring
XWP1 plate_1 VSS cparasitic c=0.15p
XWP2 plate_2 VSS cparasitic c=0.15p
XWF1 fly_1 VSS cparasitic c=30f
XWF2 fly_2 VSS cparasitic c=30f
.ends ndd_rail
