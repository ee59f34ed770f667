* Hamcap core: switches, gate drivers and level shifters

.subckt core CHG LATE UP INV INVL TIE6 VGH VGHS VGL VGLS A1 B1 A2 B2 VIN VDD VBST VNDD VNEG VG9 VSS

* VBST copies of the phases
XHCHG CHG chg_h chg_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XHLATE LATE late_h late_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XHUP UP up_h up_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XHINV INV inv_h inv_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XHINVL INVL invl_h invl_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XHTIE6 TIE6 tie6_h tie6_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u

* refresh commands in the rail domains, chained VDD, VNDD, VNEG, VG9
XLNDD LATE ref_ndd ref_nddb VDD VNDD VSS shift_low
XLNEG ref_ndd ref_nddb ref_neg ref_negb VNEG VSS shift_neg
XINDD INVL invl_n invl_nb VDD VNDD VSS shift_low
XINEG invl_n invl_nb invl_g invl_gb VNEG VSS shift_neg
XIG9 invl_g invl_gb ref_g9 ref_g9b VG9 VSS shift_neg wp=12u
XJNDD LATE INVL ref9_n ref9_nb VDD VNDD VSS shift_low2
XJNEG ref9_n ref9_nb ref9_g ref9_gb VNEG VSS shift_neg
XJG9 ref9_g ref9_gb ref_s9 ref_s9b VG9 VSS shift_neg wp=12u

* well floors, outside the charge phase and the late inverse for S3 and
* S4, outside the inverse for S6
XF34 CHG INVL floor_34 VDD VSS floor_gate
XF6 INV VSS floor_6 VDD VSS floor_gate

* charge loop, 400 um each for about 22 ohm at ss_cold with Vgs near 2 V
XS1 A1 VIN well_1 gate_1 chg_h late_h inv_h ref_ndd VNDD VBST VSS switch_float_iso
XS2 A2 VIN well_2 gate_2 chg_h late_h inv_h ref_ndd VNDD VBST VSS switch_float_iso
XS3 B1 VSS well_3 gate_3 chg_h late_h floor_34 ref_neg VNEG VIN VBST VSS switch_float
XS4 B2 VSS well_4 gate_4 chg_h late_h floor_34 ref_neg VNEG VIN VBST VSS switch_float

* transfer path
XS5 B2 VIN gate_5 UP VDD VNDD VSS VIN switch_s5
XS6 A2 B1 well_6 gate_6 up_h inv_h invl_h tie6_hb floor_6 ref_g9 VG9 VIN VBST VSS switch_s6
XW7 A1 VGHS well_7 well_select
* S7: 400 um with a 3 pF kick, 20 to 31 ohm through the drawn trial
XS7 A1 VGH well_7 gate_7 up_h up_hb VBST VSS switch_kick wsw=400u ngsw=40 ck=3p
XS8 A1 gate_8 inv_hb VBST VSS switch_s8
XS9 B2 VGL well_9 gate_9 inv_h late_h ref_s9 VG9 VBST VSS switch_s9

XCLAMP VGLS VSS vgl_clamp

* estimated wire loads on the flying nodes inside the core
XWA1 A1 VSS cparasitic c=0.2p
XWB1 B1 VSS cparasitic c=0.2p
XWA2 A2 VSS cparasitic c=0.2p
XWB2 B2 VSS cparasitic c=0.2p
.ends core
