* Hamcap core trial: one of each structure that the drawn core needs

.subckt core_trial INV ON UP_H UP_HB A1 A2 B2 G2 QA QB QG K KB B1 SET3 TIE3 FLOOR3 REFRESH3
+ VGH VIN VDD VNDD VNEG VBST VSS

* S8 and the VBST shifter that drives it, as in the core
XHINV INV inv_h inv_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XS8 A1 gate_8 inv_hb VBST VSS switch_s8 wsw=120u ngsw=12

* S7 on a1, kicked from VBST, its well from a selector
XS7 A1 VGH well_7 gate_7 UP_H UP_HB VBST VSS switch_kick wsw=400u ngsw=40 ck=3p
XW7 A1 VGH well_7 well_select

* S5 with its static driver, the isolated p-well's ring on VIN
XS5 B2 VIN gate_5 ON VDD VNDD VSS VIN switch_s5

* matched coupling pair from the shifter into a floating latch outside the
* trial, bottom plates on the driven side, 96 fF each
XCK K inv_h cap_cmim w=8u l=8u
XCKB KB inv_hb cap_cmim w=8u l=8u

* 400 um charge-loop pmos in its own guarded n-well, the well from a selector
XW2 A2 VIN well_2 well_select
XS2 A2 G2 VIN well_2 sg13_hv_pmos w=400u l=0.5u ng=40

* isolated nmos whose p-well follows the lower of its terminals, as S6's
* boost switch, in the kit's isolbox with its ring on VIN
XQ QA QG QB q_well sg13_hv_nmos w=20u l=0.6u ng=4
XQW1 q_well QA QB q_well sg13_hv_nmos w=2u l=0.6u
XQW2 q_well QB QA q_well sg13_hv_nmos w=2u l=0.6u
XQISO q_well VIN VSS isolbox w=12u l=13u

* S3 on its floating driver, refreshed from VNEG
XS3 B1 VSS well_3 gate_3 SET3 TIE3 FLOOR3 REFRESH3 VNEG VIN VBST VSS switch_float
.ends core_trial
