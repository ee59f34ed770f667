* Hamcap phase generator, charge phase while CLK is high

* One slow delay stage. Long channels set the delay (about 0.5 ns at every
* corner) because long-channel current barely moves with process and
* temperature, so the non-overlap gap holds its value across corners.
.subckt phase_gen_delay IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XP OUT IN VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1
.ends phase_gen_delay

.subckt phase_gen CLK PC PCL PT PTL VDD VSS

* clock receiver
* small first stage to keep the load on the 50 ohm clock line near 2 fF
XRX1N clk_n CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRX1P clk_n CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRX2N clk_p clk_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRX2P clk_p clk_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* charge side NOR, high only while CLK is high and PT is low
* series pmos twice as wide to match the single nmos pull-down
XCNA charge_0 clk_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCNB charge_0 PT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCPA charge_s clk_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCPB charge_0 PT charge_s VDD sg13_lv_pmos w=2u l=0.13u ng=1

* transfer side NOR, high only while CLK is low and PC is low
XTNA transfer_0 clk_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTNB transfer_0 PC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTPA transfer_s clk_p VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XTPB transfer_0 PC transfer_s VDD sg13_lv_pmos w=2u l=0.13u ng=1

* charge delay chain, six stages
XCD1 charge_0 charge_1 VDD VSS phase_gen_delay
XCD2 charge_1 charge_2 VDD VSS phase_gen_delay
XCD3 charge_2 charge_3 VDD VSS phase_gen_delay
XCD4 charge_3 charge_4 VDD VSS phase_gen_delay
XCD5 charge_4 charge_5 VDD VSS phase_gen_delay
XCD6 charge_5 charge_6 VDD VSS phase_gen_delay

* transfer delay chain, six stages
XTD1 transfer_0 transfer_1 VDD VSS phase_gen_delay
XTD2 transfer_1 transfer_2 VDD VSS phase_gen_delay
XTD3 transfer_2 transfer_3 VDD VSS phase_gen_delay
XTD4 transfer_3 transfer_4 VDD VSS phase_gen_delay
XTD5 transfer_4 transfer_5 VDD VSS phase_gen_delay
XTD6 transfer_5 transfer_6 VDD VSS phase_gen_delay

* PC buffer
* fanout of about four per stage into 50 fF, edges near 0.1 ns
XPC1N pc_n charge_6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPC1P pc_n charge_6 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPC2N PC pc_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XPC2P PC pc_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* PT buffer
XPT1N pt_n transfer_6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPT1P pt_n transfer_6 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPT2N PT pt_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XPT2P PT pt_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* late charge chain, ten stages from the fourth charge tap
* S1 and S4 pull a1 and b2 down within about 2.5 ns of PC, and S2 and S3
* must not be kicked before b1 and a2 have arrived, so PCL trails PC by
* about 4 ns at tt
XLD1 charge_4 late_1 VDD VSS phase_gen_delay
XLD2 late_1 late_2 VDD VSS phase_gen_delay
XLD3 late_2 late_3 VDD VSS phase_gen_delay
XLD4 late_3 late_4 VDD VSS phase_gen_delay
XLD5 late_4 late_5 VDD VSS phase_gen_delay
XLD6 late_5 late_6 VDD VSS phase_gen_delay
XLD7 late_6 late_7 VDD VSS phase_gen_delay
XLD8 late_7 late_8 VDD VSS phase_gen_delay
XLD9 late_8 late_9 VDD VSS phase_gen_delay
XLD10 late_9 late_10 VDD VSS phase_gen_delay

* PCL gate and buffer
* The gate takes charge_4, two stages ahead of PC, so PCL always falls
* before PC does.
XLNA pcl_n charge_4 pcl_s VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLNB pcl_s late_10 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLPA pcl_n charge_4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XLPB pcl_n late_10 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPCLN PCL pcl_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XPCLP PCL pcl_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* late transfer chain and PTL, the mirror of PCL
* The well ties and refresh switches of S6 and S9 close on PTL, once the
* inverse has moved the flying nodes. Both chains hang on their fourth tap,
* so the two gaps stay matched.
XMD1 transfer_4 tlate_1 VDD VSS phase_gen_delay
XMD2 tlate_1 tlate_2 VDD VSS phase_gen_delay
XMD3 tlate_2 tlate_3 VDD VSS phase_gen_delay
XMD4 tlate_3 tlate_4 VDD VSS phase_gen_delay
XMD5 tlate_4 tlate_5 VDD VSS phase_gen_delay
XMD6 tlate_5 tlate_6 VDD VSS phase_gen_delay
XMD7 tlate_6 tlate_7 VDD VSS phase_gen_delay
XMD8 tlate_7 tlate_8 VDD VSS phase_gen_delay
XMD9 tlate_8 tlate_9 VDD VSS phase_gen_delay
XMD10 tlate_9 tlate_10 VDD VSS phase_gen_delay
XTLNA ptl_n transfer_4 ptl_s VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTLNB ptl_s tlate_10 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTLPA ptl_n transfer_4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XTLPB ptl_n tlate_10 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPTLN PTL ptl_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XPTLP PTL ptl_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* estimated wire loads
XWPC PC VSS cparasitic c=5f
XWPT PT VSS cparasitic c=5f
XWPCL PCL VSS cparasitic c=5f
XWPTL PTL VSS cparasitic c=5f

.ends phase_gen
