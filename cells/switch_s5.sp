* Hamcap S5, b2 to VIN in step-up, with its static driver

* S5's well stays on VIN, since b2 never rises above VIN, so its gate needs
* no floating supply: a static inverter between VIN and VNDD drives it to
* VNDD (closed, Vgs = -(VIN + VDD)) or VIN (open). The gate charge comes from
* VNDD and VIN, never from the flying nodes. ON is the VDD-level step-up phase.
.subckt switch_s5 B2 VIN GATE ON VDD VNDD VSS NW wsw=400u ngsw=40

* input inverter, VDD domain
XIN on_b ON VSS VSS sg13_lv_nmos w=1u l=0.13u
XIP on_b ON VDD VDD sg13_lv_pmos w=2u l=0.13u

* shift into VNDD..VIN
* The pull-ups are off with VDD on their gates, since VDD is never below
* VIN, and see only VIN of drive when on, so they are 40 um against weak
* 3 um long latch devices. S5 then opens within 2.5 ns of ON and closes
* within 7 ns (ss_cold); only the opening races the charge phase.
XLP1 latch ON VIN VIN sg13_hv_pmos w=40u l=0.5u ng=8
XLP2 latch_b on_b VIN VIN sg13_hv_pmos w=40u l=0.5u ng=8
XLN1 latch latch_b VNDD VNDD sg13_hv_nmos w=0.3u l=3u
XLN2 latch_b latch VNDD VNDD sg13_hv_nmos w=0.3u l=3u

* gate driver, VIN..VNDD, fanout of about five into the 0.9 pF gate
* latch falls to VNDD while ON is high, so the gate goes to VNDD
XB1P drive latch VIN VIN sg13_hv_pmos w=6u l=0.5u ng=2
XB1N drive latch VNDD VNDD sg13_hv_nmos w=3u l=0.6u
XB2P GATE drive VIN VIN sg13_hv_pmos w=40u l=0.5u ng=8
XB2N GATE drive VNDD VNDD sg13_hv_nmos w=20u l=0.6u ng=4

* isolated p-well of the nmos above, on VNDD
XISO VNDD NW VSS isolbox w=30u l=12u

* switch, 400 um: about 25 ohm at Vgs -2.03 V at ss_cold
XS B2 GATE VIN VIN sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

* estimated wire loads
XWG GATE VSS cparasitic c=40f
XWD drive VSS cparasitic c=5f
.ends switch_s5
