* Hamcap core trial: one of each structure that the drawn core needs

.subckt core_trial INV ON UP_H UP_HB A1 A2 B2 G2 QA QB QG K KB B1 SET3 TIE3 TIE3_INV REFRESH3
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
XS3 B1 VSS well_3 gate_3 SET3 TIE3 TIE3_INV REFRESH3 VNEG VBST VSS switch_float_trial
.ends core_trial

* Trial copies of switch_float and float_driver with an isolated p-well on F
* that holds its devices: the leak's 40 um gate does not fit the cell's 24 by
* 14 um well. Otherwise equal to the cells.
.subckt switch_float_trial T1 T2 W GATE SET TIE TIE_INV REFRESH RAIL VBST VSS wsw=400u ngsw=40 cb=10p wref=3u ngref=1 wtie=20u

XW T1 T2 W well_select

* 400 um: about 22 ohm at a Vgs of 2.03 V at ss_cold
XS T1 GATE T2 W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

XD W F GATE open_b SET REFRESH RAIL VBST VSS float_driver_trial cb={cb} wref={wref} ngref={ngref}

* ties, late in the charge and through the inverse
* The first refresh after power-up charges the whole bootstrap capacitor,
* so the refresh is kept narrow and the tie wide, to hold the well on T2.
* In the inverse the other plate pulls T1 down by VIN within a nanosecond,
* and the drain junction of the switch would drag the well below T2.
* The late tie lets go a few ns after TIE falls, after the refresh,
* whose chain into the rail is slower than TIE.
XTE1 tie_b TIE VBST VBST sg13_hv_pmos w=1u l=0.45u
XTE2 tie_b TIE VSS VSS sg13_hv_nmos w=1u l=0.45u
XTE3 tie_on tie_b VBST VBST sg13_hv_pmos w=4u l=0.45u
XTE4 tie_on tie_b VSS VSS sg13_hv_nmos w=0.5u l=2u
XT W tie_on T2 VSS sg13_hv_nmos w={wtie} l=0.6u ng=2
XTI W TIE_INV T2 VSS sg13_hv_nmos w={wtie} l=0.6u ng=2

* The opening gate takes about 1.6 pC from the well, which would pull it
* 0.8 V below T2, so the well is held on T2 while the gate rises.
* 100 um: about 90 ohm at ss_cold
XTO W open_b T2 W sg13_hv_pmos w=100u l=0.5u ng=10

* estimated n-well load, 0.3 fF per um of switch
XWW W VSS cparasitic c={wsw*3e-10}
.ends switch_float_trial

.subckt float_driver_trial W F GATE OPEN_B SET REFRESH RAIL VBST VSS cb=10p wp=30u ngp=6 wn=12u ngn=2 wref=10u ngref=2 cc=30f

* local kick pair, VBST level, so that both coupling capacitors move
* within one inverter delay of each other
XK1P kick_b SET VBST VBST sg13_hv_pmos w=2u l=0.45u
XK1N kick_b SET VSS VSS sg13_hv_nmos w=1u l=0.45u
XK2P kick kick_b VBST VBST sg13_hv_pmos w=4u l=0.45u
XK2N kick kick_b VSS VSS sg13_hv_nmos w=2u l=0.45u

XL kick kick_b in in_b W F float_latch cc={cc}

* buffer, tapered by about eight
XAP a in W W sg13_hv_pmos w=0.6u l=0.5u
XAN a in F F sg13_hv_nmos w=0.3u l=0.6u
XBP b a W W sg13_hv_pmos w=4u l=0.5u
XBN b a F F sg13_hv_nmos w=2u l=0.6u
XFP GATE b W W sg13_hv_pmos w={wp} l=0.5u ng={ngp}
XFN GATE b F F sg13_hv_nmos w={wn} l=0.6u ng={ngn}
XISO F W VSS isolbox w=46u l=16u

* opening detector, NOR of IN and GATE
XOP1 open_p in W W sg13_hv_pmos w=4u l=0.5u
XOP2 opening GATE open_p W sg13_hv_pmos w=4u l=0.5u
XON1 opening in F F sg13_hv_nmos w=1u l=0.6u
XON2 opening GATE F F sg13_hv_nmos w=1u l=0.6u
* drives about 0.3 pF of tie gate within half a nanosecond
XOBP OPEN_B opening W W sg13_hv_pmos w=4u l=0.5u
XOBN OPEN_B opening F F sg13_hv_nmos w=8u l=0.6u ng=2

* bootstrap capacitor, at least ten gate capacitances
XCB W F cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}

* refresh switch, isolated p-well on the rail
XRF F REFRESH RAIL RAIL sg13_hv_nmos w={wref} l=0.6u ng={ngref}
XISR RAIL VSS VSS isolbox w=8u l=8u

* estimated wire loads, bottom plate of the bootstrap capacitor on F
XWF F VSS cparasitic c={0.006*cb+10f}
XWG GATE VSS cparasitic c=40f
.ends float_driver_trial
