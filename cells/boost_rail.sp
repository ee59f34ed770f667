* Hamcap VBST rail, cross-coupled doubler from VIN on the logic clock

* PC and PT never overlap, so both flying nodes rest at VIN in the gaps and
* neither output device can conduct backwards. VBST exists a few clock
* periods after VDD, independent of EN.
.subckt boost_rail PC PT VIN VDD VBST VSS

* plate drivers, VDD domain, tapered by about five
XD1N1 drive_1a PC VSS VSS sg13_lv_nmos w=2u l=0.13u
XD1P1 drive_1a PC VDD VDD sg13_lv_pmos w=4u l=0.13u
XD1N2 drive_1b drive_1a VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XD1P2 drive_1b drive_1a VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
XD1N3 plate_1 drive_1b VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10
XD1P3 plate_1 drive_1b VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20
XD2N1 drive_2a PT VSS VSS sg13_lv_nmos w=2u l=0.13u
XD2P1 drive_2a PT VDD VDD sg13_lv_pmos w=4u l=0.13u
XD2N2 drive_2b drive_2a VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XD2P2 drive_2b drive_2a VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
XD2N3 plate_2 drive_2b VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10
XD2P3 plate_2 drive_2b VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20

* flying capacitors, 40 pF each
* VBST carries about 300 uA of kick charge; two transfers a period at
* 10 MHz then cost about 0.4 V of droop
XC1 fly_1 plate_1 cap_cmim w=163.3u l=163.3u
XC2 fly_2 plate_2 cap_cmim w=163.3u l=163.3u

* cross-coupled charge devices from VIN
* 80 um: about 250 ohm at Vgs = VDD with the source at VIN
XN1 fly_1 fly_2 VIN VSS sg13_hv_nmos w=80u l=0.45u ng=16
XN2 fly_2 fly_1 VIN VSS sg13_hv_nmos w=80u l=0.45u ng=16

* cross-coupled output devices
XP1 VBST fly_2 fly_1 VBST sg13_hv_pmos w=100u l=0.45u ng=20
XP2 VBST fly_1 fly_2 VBST sg13_hv_pmos w=100u l=0.45u ng=20

* hold, 20 pF
XCH VBST VSS cap_cmim w=115.5u l=115.5u

* bottom plates and wiring
XWP1 plate_1 VSS cparasitic c=0.3p
XWP2 plate_2 VSS cparasitic c=0.3p
XWF1 fly_1 VSS cparasitic c=50f
XWF2 fly_2 VSS cparasitic c=50f
.ends boost_rail
