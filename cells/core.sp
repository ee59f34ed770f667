* Hamcap core: switches, gate drivers, shifters, VBST and VNEG

.subckt core CHG LATE UP INV PC PT VGH VGL A1 B1 A2 B2 VBST VNEG VIN VDD VSS

* transfer phase for S6, either direction
XTRN1 trans_b UP tran_mid VDD sg13_lv_pmos w=4u l=0.13u
XTRP2 tran_mid INV VDD VDD sg13_lv_pmos w=4u l=0.13u
XTRN3 trans_b UP VSS VSS sg13_lv_nmos w=1u l=0.13u
XTRN4 trans_b INV VSS VSS sg13_lv_nmos w=1u l=0.13u
XTRIN trans trans_b VSS VSS sg13_lv_nmos w=1u l=0.13u
XTRIP trans trans_b VDD VDD sg13_lv_pmos w=2u l=0.13u

* S6 opens about 2 ns after the transfer ends. In inverse the isolated
* switch SQ must let go of the boost capacitor before the opening kick
* arrives, or the 10 pF plate swallows the kick.
XTRD1 trans trans_d1 VDD VSS phase_gen_delay
XTRD2 trans_d1 trans_d2 VDD VSS phase_gen_delay
XTRD3 trans_d2 trans_d3 VDD VSS phase_gen_delay
XTRD4 trans_d3 trans_d4 VDD VSS phase_gen_delay
XTHN1 hold_b trans VSS VSS sg13_lv_nmos w=1u l=0.13u
XTHN2 hold_b trans_d4 VSS VSS sg13_lv_nmos w=1u l=0.13u
XTHP1 hold_mid trans VDD VDD sg13_lv_pmos w=4u l=0.13u
XTHP2 hold_b trans_d4 hold_mid VDD sg13_lv_pmos w=4u l=0.13u
XTHIN trans_long hold_b VSS VSS sg13_lv_nmos w=1u l=0.13u
XTHIP trans_long hold_b VDD VDD sg13_lv_pmos w=2u l=0.13u

* rails
XVBST PC PT VIN VDD VBST VSS boost_rail
XCKN PC neg_ck neg_ckb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XVNEG neg_ck neg_ckb VBST VNEG VSS VIN neg_rail

* shifters into VBST
XHLATE LATE late_h late_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XHCHG CHG chg_h chg_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XHUP UP up_h up_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XHTRN trans_long trans_h trans_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u
XHINV INV inv_h inv_hb VDD VBST VSS shift_high lpmos=0.45u lnmos=0.45u

* shifters into VGH, which reaches 3.15 V
XPCHG CHG chg_p chg_pb VDD VGH VSS shift_high lpmos=0.5u lnmos=0.6u
XPUP UP up_p up_pb VDD VGH VSS shift_high lpmos=0.5u lnmos=0.6u

* shifters into VNEG
XLUP UP up_l up_lb VDD VNEG VSS VIN shift_low
XLINV INV inv_l inv_lb VDD VNEG VSS VIN shift_low

* wells
XW2 A2 VIN well_2 well_select
XW3 B1 VSS well_3 well_select
XW4 B2 VSS well_4 well_select
XW5 B2 VIN well_5 well_select
XW6 A2 B1 well_6 VSS well_select3
XW7 A1 VGH well_7 well_select
XW9 B2 VSS well_9 well_select

* switches
* S1 to S4 are the charge loop at 25 ohm, S5 to S7 the transfer path at
* 50 ohm and S9 200 ohm, from the tables of hamcap/sizing.py at tt
XS1 A1 VIN gate_1 gate_1b chg_pb chg_hb VGH VBST VSS switch_s1 wsw=300u ngsw=30 wstart=100u ngstart=10
XS2 A2 VIN well_2 gate_2 late_h late_hb VBST VSS switch_kick wsw=400u ngsw=40 ck=2p
XS3 B1 VSS well_3 gate_3 late_h late_hb VBST VSS switch_kick wsw=400u ngsw=40 ck=2p ckb=0.45p cgw=120f
XS4 B2 VSS well_4 gate_4 chg_h chg_hb VBST VSS switch_kick wsw=400u ngsw=40 ck=2p
XS5 B2 VIN well_5 gate_5 up_h up_hb VBST VSS switch_kick wsw=350u ngsw=35 ck=2p
XS6 A2 B1 well_6 gate_6 trans_h trans_hb up_lb inv_l VBST VSS VIN switch_s6 wsw=300u ngsw=30 ck=2p cb=10p
XS7 A1 VGH well_7 gate_7 up_p VSS switch_s7 wsw=160u ngsw=16
XS8 A1 gate_8 inv_hb VBST VSS switch_s8 wsw=60u ngsw=6
XS9 B2 VGL well_9 gate_9 inv_h inv_hb inv_l VBST VNEG VSS VIN switch_s9 wsw=250u ngsw=25 ck=5p

XCLAMP VGL VSS vgl_clamp

* estimated wire loads on the flying nodes inside the core
XWA1 A1 VSS cparasitic c=0.2p
XWB1 B1 VSS cparasitic c=0.2p
XWA2 A2 VSS cparasitic c=0.2p
XWB2 B2 VSS cparasitic c=0.2p
.ends core
