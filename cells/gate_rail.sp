* Hamcap VG9 rail, two-stage inverting pump regulated against VREF

.subckt gate_rail PC PT VDD VBST VREF VG9 VSS ic=1e10

* clock skipping: a fired period passes PC, a skipped one holds the pump
XGN1 gate_n PC gate_s VSS sg13_lv_nmos w=1u l=0.13u
XGN2 gate_s fire VSS VSS sg13_lv_nmos w=1u l=0.13u
XGP1 gate_n PC VDD VDD sg13_lv_pmos w=1u l=0.13u
XGP2 gate_n fire VDD VDD sg13_lv_pmos w=1u l=0.13u
XGIN clock gate_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XGIP clock gate_n VDD VDD sg13_lv_pmos w=2u l=0.13u

* gated clock into the VBST domain
XSN1 shift_b clock VSS VSS sg13_hv_nmos w=4u l=0.45u
XSN2 shift gate_n VSS VSS sg13_hv_nmos w=4u l=0.45u
XSP1 shift_b shift VBST VBST sg13_hv_pmos w=1u l=0.45u
XSP2 shift shift_b VBST VBST sg13_hv_pmos w=1u l=0.45u

* first-stage plate drivers, VBST domain
XD1N1 drive_1 shift_b VSS VSS sg13_hv_nmos w=2u l=0.45u
XD1P1 drive_1 shift_b VBST VBST sg13_hv_pmos w=4u l=0.45u
XD1N2 plate_1 drive_1 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XD1P2 plate_1 drive_1 VBST VBST sg13_hv_pmos w=12u l=0.45u ng=2
XD2N1 drive_2 shift VSS VSS sg13_hv_nmos w=2u l=0.45u
XD2P1 drive_2 shift VBST VBST sg13_hv_pmos w=4u l=0.45u
XD2N2 plate_2 drive_2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XD2P2 plate_2 drive_2 VBST VBST sg13_hv_pmos w=12u l=0.45u ng=2

* first stage, down to mid at about -VBST
* 30 pF: at 20 pF the stage sagged under the switches' 61 uA
XC1 plate_1 fly_1 cap_cmim w=141.4u l=141.4u
XC2 plate_2 fly_2 cap_cmim w=141.4u l=141.4u
XA1 fly_1 fly_2 VSS VSS sg13_hv_pmos w=20u l=0.45u ng=4
XA2 fly_2 fly_1 VSS VSS sg13_hv_pmos w=20u l=0.45u ng=4
XA3 fly_1 fly_2 mid mid sg13_hv_nmos w=16u l=0.45u ng=4
XA4 fly_2 fly_1 mid mid sg13_hv_nmos w=16u l=0.45u ng=4
XISO1 mid VSS VSS isolbox w=16u l=10u
XCM mid VSS cap_cmim w=81.6u l=81.6u

* gate latch of the second-stage inputs, from VG9 up to gate_top
* The first-stage nodes flip it two to three nanoseconds before the
* second-stage plates move, so an input switch opens before its plate falls.
* A closing input switch can see its node still low for those nanoseconds,
* so the latch tops out about 0.2 V below ground, which keeps every gate
* within 3.1 V of its channel and its well. gate_top comes from a follower
* in its own p-well, since the latch draws several microamperes from it.
XGB1 VREF gate_bias VSS rhigh w=1u l=368u
XGB2 gate_bias VSS VSS rhigh w=1u l=368u
XGF VSS gate_bias gate_top gate_top sg13_hv_nmos w=10u l=0.6u ng=2
XGFISO gate_top VSS VSS isolbox w=6u l=6u
XRH2 gate_top mid VSS rhigh w=1u l=1470u
XCGT gate_top VSS cap_cmim w=26u l=26u
XX1 pull_1 fly_2 gate_top gate_top sg13_hv_pmos w=10u l=0.5u ng=2
XX2 pull_2 fly_1 gate_top gate_top sg13_hv_pmos w=10u l=0.5u ng=2

* cascodes of the pull-ups
* A latch gate can sit 3.3 V below ground while the first-stage node that
* drives its pull-up sits at ground, so each pull-up drain is held above mid
* by a cascode on mid. The pull-up wells sit on gate_top for the same reason.
XXC1 gate_1 mid pull_1 gate_top sg13_hv_pmos w=10u l=0.5u ng=2
XXC2 gate_2 mid pull_2 gate_top sg13_hv_pmos w=10u l=0.5u ng=2
XX3 gate_1 gate_2 VG9 VG9 sg13_hv_nmos w=0.5u l=1u
XX4 gate_2 gate_1 VG9 VG9 sg13_hv_nmos w=0.5u l=1u

* kicks from the first stage, so that each input switch turns within a
* nanosecond of its first-stage node and the weak latch only holds it
XCK1 fly_1 gate_1 cap_cmim w=11.5u l=11.5u
XCK2 fly_2 gate_2 cap_cmim w=11.5u l=11.5u

* clamps of the input-switch gates to their own second-stage node while
* the other node is high. They open each input switch with its falling
* plate, since the latch alone took about 5 ns and let mid discharge into
* the falling node. At start-up they also hold a switch open that the
* latch cannot yet pull below its node.
XK1 clamp_1 fly_4 fly_3 VG9 sg13_hv_nmos w=20u l=0.6u ng=4
XK2 clamp_2 fly_3 fly_4 VG9 sg13_hv_nmos w=20u l=0.6u ng=4
XKC1 gate_1 mid clamp_1 VG9 sg13_hv_nmos w=20u l=0.6u ng=4
XKC2 gate_2 mid clamp_2 VG9 sg13_hv_nmos w=20u l=0.6u ng=4

* second-stage plate drivers, delayed, between VSS and the regulated drive
XDL1N delay_1 shift_b VSS VSS sg13_hv_nmos w=0.5u l=1u
XDL1P delay_1 shift_b VBST VBST sg13_hv_pmos w=1u l=1u
XDL2N delay_2 shift VSS VSS sg13_hv_nmos w=0.5u l=1u
XDL2P delay_2 shift VBST VBST sg13_hv_pmos w=1u l=1u
XDL3N delay_3 delay_1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XDL3P delay_3 delay_1 VBST VBST sg13_hv_pmos w=2u l=0.45u
XDL4N delay_4 delay_2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XDL4P delay_4 delay_2 VBST VBST sg13_hv_pmos w=2u l=0.45u
XDL5N delay_5 delay_3 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2
XDL5P delay_5 delay_3 drive drive sg13_hv_pmos w=12u l=0.5u ng=2
XDL6N delay_6 delay_4 VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2
XDL6P delay_6 delay_4 drive drive sg13_hv_pmos w=12u l=0.5u ng=2
* 80 um pmos, 26 um nmos: plate drivers for the 30 pF second stage
XQ1N plate_3 delay_5 VSS VSS sg13_hv_nmos w=26u l=0.6u ng=4
XQ1P plate_3 delay_5 drive drive sg13_hv_pmos w=80u l=0.5u ng=16
XQ2N plate_4 delay_6 VSS VSS sg13_hv_nmos w=26u l=0.6u ng=4
XQ2P plate_4 delay_6 drive drive sg13_hv_pmos w=80u l=0.5u ng=16

* second stage, from mid down to VG9
* 30 pF second stage, was 10 pF; it carries the whole load
XC3 plate_3 fly_3 cap_cmim w=141.4u l=141.4u
XC4 plate_4 fly_4 cap_cmim w=141.4u l=141.4u
XB1 mid gate_1 fly_3 VG9 sg13_hv_nmos w=30u l=0.6u ng=6
XB2 mid gate_2 fly_4 VG9 sg13_hv_nmos w=30u l=0.6u ng=6
XB3 fly_3 fly_4 VG9 VG9 sg13_hv_nmos w=30u l=0.6u ng=6
XB4 fly_4 fly_3 VG9 VG9 sg13_hv_nmos w=30u l=0.6u ng=6
XISO2 VG9 VSS VSS isolbox w=30u l=20u

* reservoir, 100 pF, so that one fired period moves VG9 by less
XCO VG9 VSS cap_cmim w=258.2u l=258.2u ic={ic}

* wiring
XWP1 plate_1 VSS cparasitic c=60f
XWP2 plate_2 VSS cparasitic c=60f
XWP3 plate_3 VSS cparasitic c=60f
XWP4 plate_4 VSS cparasitic c=60f
XWF1 fly_1 VSS cparasitic c=20f
XWF2 fly_2 VSS cparasitic c=20f
XWF3 fly_3 VSS cparasitic c=20f
XWF4 fly_4 VSS cparasitic c=20f

* doubler from VDD for the second-stage drive
* With both stages on VBST the rail drew about 270 uA from it and VBST
* fell to 1.77 V at ss_cold, too little for the second stage. The switches
* see one VDD between any two terminals, so they are thin-oxide devices,
* the nmos in a p-well on VDD. HV switches had too little overdrive at
* ss_cold and the doubler collapsed to 1.3 V under the plate load.
XEIN dbl_in PC VSS VSS sg13_lv_nmos w=1u l=0.13u
XEIP dbl_in PC VDD VDD sg13_lv_pmos w=2u l=0.13u
XE1N1 dbl_drive_1 PC VSS VSS sg13_lv_nmos w=2u l=0.13u
XE1P1 dbl_drive_1 PC VDD VDD sg13_lv_pmos w=4u l=0.13u
XE1N2 dbl_plate_1 dbl_drive_1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XE1P2 dbl_plate_1 dbl_drive_1 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
XE2N1 dbl_drive_2 dbl_in VSS VSS sg13_lv_nmos w=2u l=0.13u
XE2P1 dbl_drive_2 dbl_in VDD VDD sg13_lv_pmos w=4u l=0.13u
XE2N2 dbl_plate_2 dbl_drive_2 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XE2P2 dbl_plate_2 dbl_drive_2 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
* 50 pF each: the doubler carries the second stage's drive (203 uW from VDD at tt)
XEC1 dbl_fly_1 dbl_plate_1 cap_cmim w=182.6u l=182.6u
XEC2 dbl_fly_2 dbl_plate_2 cap_cmim w=182.6u l=182.6u
* 60 and 80 um switches against 50 pF in each 50 ns half period
XEN1 dbl_fly_1 dbl_fly_2 VDD VDD sg13_lv_nmos w=60u l=0.13u ng=12
XEN2 dbl_fly_2 dbl_fly_1 VDD VDD sg13_lv_nmos w=60u l=0.13u ng=12
XEISO VDD VDD VSS isolbox w=20u l=10u
XEP1 boost dbl_fly_2 dbl_fly_1 boost sg13_lv_pmos w=80u l=0.13u ng=16
XEP2 boost dbl_fly_1 dbl_fly_2 boost sg13_lv_pmos w=80u l=0.13u ng=16
XEH boost VSS cap_cmim w=81.6u l=81.6u
XWE1 dbl_plate_1 VSS cparasitic c=0.3p
XWE2 dbl_plate_2 VSS cparasitic c=0.3p
XWE3 dbl_fly_1 VSS cparasitic c=30f
XWE4 dbl_fly_2 VSS cparasitic c=30f

* drive of the second-stage plates
* A low-gain LDO holds drive + VBST at a fixed sum against VREF. Mid sits
* about one VBST below ground, so the second stage then swings to a fixed
* level a little below VG9 at every corner and supply, and each fired
* period moves VG9 by a small step. A gain near ten is enough for that, and
* it keeps the LDO's two poles far apart.
XRS1 drive sum_tap VSS rhigh w=1u l=735u
XRS2 VBST sum_tap VSS rhigh w=1u l=735u
XRS3 sum_tap VSS VSS rhigh w=1u l=484u
XD1 VBST sum_tap ldo_s VSS sg13_hv_nmos w=4u l=2u
XD2 ldo_o VREF ldo_s VSS sg13_hv_nmos w=4u l=2u
XDT ldo_s VSS VSS rhigh w=1u l=92u
XDR boost ldo_o VSS rhigh w=1u l=1100u
XPR drive ldo_o boost boost sg13_hv_pmos w=40u l=0.5u ng=8
XCR drive VSS cap_cmim w=81.6u l=81.6u
XRBL drive VSS VSS rhigh w=1u l=220u

* comparator: the divider tap against ground
* RB/RA sets VG9 = -VREF x RB/RA. The tap sits near ground, so an LV pmos
* pair on VDD senses it; while the tap is above ground, want is high and
* the next period fires.
XRA VREF tap VSS rhigh w=1u l=735u
XRB tap VG9 VSS rhigh w=1u l=2263u

XQ1 guard_d tap guard_s guard_s sg13_lv_pmos w=4u l=2u
XQ2 guard_o VSS guard_s guard_s sg13_lv_pmos w=4u l=2u
XQT VDD guard_s VSS rhigh w=1u l=551u
XQ3 guard_d guard_d VSS VSS sg13_lv_nmos w=2u l=2u
XQ4 guard_o guard_d VSS VSS sg13_lv_nmos w=2u l=2u
XQ5 guard_n guard_o VSS VSS sg13_lv_nmos w=2u l=2u
XQ6 guard_n VSS VDD VDD sg13_lv_pmos w=0.5u l=20u
XQ7 want guard_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XQ8 want guard_n VDD VDD sg13_lv_pmos w=2u l=0.13u

* fire follows want while PT is high and holds it through the next PC
XTI pt_b PT VSS VSS sg13_lv_nmos w=1u l=0.13u
XTIP pt_b PT VDD VDD sg13_lv_pmos w=2u l=0.13u
XTN want PT hold VSS sg13_lv_nmos w=1u l=0.13u
XTP want pt_b hold VDD sg13_lv_pmos w=1u l=0.13u
XL1N fire_b hold VSS VSS sg13_lv_nmos w=1u l=0.13u
XL1P fire_b hold VDD VDD sg13_lv_pmos w=2u l=0.13u
XL2N fire fire_b VSS VSS sg13_lv_nmos w=1u l=0.13u
XL2P fire fire_b VDD VDD sg13_lv_pmos w=2u l=0.13u
XL3N hold fire_b VSS VSS sg13_lv_nmos w=0.5u l=1u
XL3P hold fire_b VDD VDD sg13_lv_pmos w=0.5u l=1u
.ends gate_rail
