* Hamcap reference, Brokaw bandgap of npn13G2 on VBST

.subckt bandgap VBST VREF VSS

* core, eight npn a side
* The kit draws a 10 % area mismatch for every npn instance whatever its
* emitter count, so each side is eight instances and the 1:8 area ratio
* comes from the emitter count. A 16:1 collector current ratio lifts dVBE
* to VT ln 128, so the PTAT gain that multiplies the remaining mismatch is
* only about 3.
XQA1 coll_a VREF emit VSS npn13G2 Nx=1
XQA2 coll_a VREF emit VSS npn13G2 Nx=1
XQA3 coll_a VREF emit VSS npn13G2 Nx=1
XQA4 coll_a VREF emit VSS npn13G2 Nx=1
XQA5 coll_a VREF emit VSS npn13G2 Nx=1
XQA6 coll_a VREF emit VSS npn13G2 Nx=1
XQA7 coll_a VREF emit VSS npn13G2 Nx=1
XQA8 coll_a VREF emit VSS npn13G2 Nx=1
XQB1 coll_b VREF emit_b VSS npn13G2 Nx=8
XQB2 coll_b VREF emit_b VSS npn13G2 Nx=8
XQB3 coll_b VREF emit_b VSS npn13G2 Nx=8
XQB4 coll_b VREF emit_b VSS npn13G2 Nx=8
XQB5 coll_b VREF emit_b VSS npn13G2 Nx=8
XQB6 coll_b VREF emit_b VSS npn13G2 Nx=8
XQB7 coll_b VREF emit_b VSS npn13G2 Nx=8
XQB8 coll_b VREF emit_b VSS npn13G2 Nx=8
XR1 emit_b emit VSS rppd w=1u l=969u
XR2 emit VSS VSS rppd w=1u l=170u

* collector loads, 16:1
* Resistors set the 16:1 current ratio, so it matches as well as two rhigh
* of some hundred square micrometres, and they drop only 0.3 V, so the npn
* stay out of saturation down to VBST 1.75 V.
XRCA supply load_a VSS rhigh w=2u l=55u
XRCB supply load_b VSS rhigh w=1u l=441u

* cascodes hold the collectors a threshold below the supply, so Vce stays
* below 1.5 V at VBST 2.37 V and -40 C
XKA load_a supply coll_a VSS sg13_hv_nmos w=16u l=1u ng=2
XKB load_b supply coll_b VSS sg13_hv_nmos w=2u l=1u

* amplifier: nmos pair on the loads, pmos mirror, nmos follower output
* VREF comes from a thin-oxide follower in its own p-well, whose drain
* current hardly depends on VBST, and the amplifier output is held by a
* capacitor to ground. The pair is degenerated so that it slews four times
* faster for the same bandwidth.
XAN1 amp_d load_a deg_a VSS sg13_hv_nmos w=8u l=2u ng=2
XAN2 amp_o load_b deg_b VSS sg13_hv_nmos w=8u l=2u ng=2
XRDA deg_a amp_s VSS rhigh w=1u l=75u
XRDB deg_b amp_s VSS rhigh w=1u l=75u
XAP1 amp_d amp_d supply supply sg13_hv_pmos w=4u l=4u
XAP2 amp_o amp_d supply supply sg13_hv_pmos w=4u l=4u
XAT amp_s VSS VSS rhigh w=1u l=185u
XFOL supply amp_o VREF VREF sg13_lv_nmos w=4u l=0.5u
XFISO VREF supply VSS isolbox w=6u l=6u
XRPD VREF VSS VSS rhigh w=1u l=220u
XCC amp_o VSS cap_cmim w=15u l=15u

* start-up: while VREF is below about 0.6 V, sense is high and lifts the
* follower gate until the npn conduct
XSP sense VSS supply supply sg13_hv_pmos w=0.5u l=20u
XSN sense VREF VSS VSS sg13_hv_nmos w=1u l=1u
XSIN sense_b sense VSS VSS sg13_hv_nmos w=0.5u l=1u
XSIP sense_b sense supply supply sg13_hv_pmos w=0.5u l=1u
XSK amp_o sense_b supply supply sg13_hv_pmos w=1u l=1u

* supply filter against the VBST ripple
XRF VBST supply VSS rppd w=0.5u l=10u
XCF supply VSS cap_cmim w=57.7u l=57.7u
XCR VREF VSS cap_cmim w=20u l=20u
.ends bandgap
