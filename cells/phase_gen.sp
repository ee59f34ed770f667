* Hamcap phase generator, charge phase while CLK is high

* One slow delay stage. Long channels set the delay because long-channel
* current barely moves with process and temperature, so the non-overlap gap
* holds its value across corners. Few long stages rather than many short
* ones keep the number of edges, and so the simulation time, down.
.subckt phase_gen_delay IN OUT VDD VSS l=1u
XN OUT IN VSS VSS sg13_lv_nmos w=0.3u l={l} ng=1
XP OUT IN VDD VDD sg13_lv_pmos w=0.6u l={l} ng=1
.ends phase_gen_delay

.subckt phase_gen CLK PC PCL PT PTL VDD VSS lchain=1.25u llate=1.85u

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

* charge delay chain, four stages
XCD1 charge_0 charge_1 VDD VSS phase_gen_delay l={lchain}
XCD2 charge_1 charge_2 VDD VSS phase_gen_delay l={lchain}
XCD3 charge_2 charge_3 VDD VSS phase_gen_delay l={lchain}
XCD4 charge_3 charge_4 VDD VSS phase_gen_delay l={lchain}

* transfer delay chain, four stages
XTD1 transfer_0 transfer_1 VDD VSS phase_gen_delay l={lchain}
XTD2 transfer_1 transfer_2 VDD VSS phase_gen_delay l={lchain}
XTD3 transfer_2 transfer_3 VDD VSS phase_gen_delay l={lchain}
XTD4 transfer_3 transfer_4 VDD VSS phase_gen_delay l={lchain}

* PC buffer
* fanout of about four per stage into 50 fF, edges near 0.1 ns
XPC1N pc_n charge_4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPC1P pc_n charge_4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPC2N PC pc_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XPC2P PC pc_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* PT buffer
XPT1N pt_n transfer_4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPT1P pt_n transfer_4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPT2N PT pt_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XPT2P PT pt_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* late charge chain, four stages from the second charge tap
* S1 and S4 pull a1 and b2 down within about 2.5 ns of PC, and the ties
* and refresh must not start before b1 and a2 have arrived, so PCL trails
* PC by about 4 ns
XLD1 charge_2 late_1 VDD VSS phase_gen_delay l={llate}
XLD2 late_1 late_2 VDD VSS phase_gen_delay l={llate}
XLD3 late_2 late_3 VDD VSS phase_gen_delay l={llate}
XLD4 late_3 late_4 VDD VSS phase_gen_delay l={llate}

* PCL gate and buffer
* The gate takes charge_2, two stages ahead of PC, so PCL always falls
* before PC does.
XLNA pcl_n charge_2 pcl_s VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLNB pcl_s late_4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLPA pcl_n charge_2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XLPB pcl_n late_4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPCLN PCL pcl_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XPCLP PCL pcl_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* late transfer chain and PTL, the mirror of PCL
* The well ties and refresh switches of S6 and S9 close on PTL, once the
* inverse has moved the flying nodes. Both chains hang on their second tap,
* so the two gaps stay matched.
XMD1 transfer_2 tlate_1 VDD VSS phase_gen_delay l={llate}
XMD2 tlate_1 tlate_2 VDD VSS phase_gen_delay l={llate}
XMD3 tlate_2 tlate_3 VDD VSS phase_gen_delay l={llate}
XMD4 tlate_3 tlate_4 VDD VSS phase_gen_delay l={llate}
XTLNA ptl_n transfer_2 ptl_s VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTLNB ptl_s tlate_4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTLPA ptl_n transfer_2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XTLPB ptl_n tlate_4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPTLN PTL ptl_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XPTLP PTL ptl_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* estimated wire loads
XWPC PC VSS cparasitic c=5f
XWPT PT VSS cparasitic c=5f
XWPCL PCL VSS cparasitic c=5f
XWPTL PTL VSS cparasitic c=5f

.ends phase_gen
