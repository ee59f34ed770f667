* Hamcap reference, Brokaw bandgap of npn13G2 on VBST

.subckt bandgap VBST VREF VSS

* supply filter
XRF VBST supply VSS rppd w=1u l=10u
XCF supply VSS cap_cmim w=120u l=120u

* core, eight npn a side
* Self-heating is off: each npn dissipates about a microwatt, well under a
* millikelvin of rise, and its thermal node stalls ngspice during start-up.
* The kit draws a 10 % area mismatch for every npn instance whatever its
* emitter count, so each side is eight instances and the 1:8 area ratio
* comes from the emitter count. The mirror adds a 4:1 current ratio, so
* dVBE is VT ln 32 and the PTAT gain that multiplies the remaining
* mismatch is about five.
XQA1 coll_a VREF emit VSS npn13G2 Nx=1 selft=0
XQA2 coll_a VREF emit VSS npn13G2 Nx=1 selft=0
XQA3 coll_a VREF emit VSS npn13G2 Nx=1 selft=0
XQA4 coll_a VREF emit VSS npn13G2 Nx=1 selft=0
XQA5 coll_a VREF emit VSS npn13G2 Nx=1 selft=0
XQA6 coll_a VREF emit VSS npn13G2 Nx=1 selft=0
XQA7 coll_a VREF emit VSS npn13G2 Nx=1 selft=0
XQA8 coll_a VREF emit VSS npn13G2 Nx=1 selft=0
XQB1 coll_b VREF emit_b VSS npn13G2 Nx=8 selft=0
XQB2 coll_b VREF emit_b VSS npn13G2 Nx=8 selft=0
XQB3 coll_b VREF emit_b VSS npn13G2 Nx=8 selft=0
XQB4 coll_b VREF emit_b VSS npn13G2 Nx=8 selft=0
XQB5 coll_b VREF emit_b VSS npn13G2 Nx=8 selft=0
XQB6 coll_b VREF emit_b VSS npn13G2 Nx=8 selft=0
XQB7 coll_b VREF emit_b VSS npn13G2 Nx=8 selft=0
XQB8 coll_b VREF emit_b VSS npn13G2 Nx=8 selft=0
XR1 emit_b emit VSS rppd w=1u l=345u
XR2 emit VSS VSS rppd w=1u l=295u

* mirror, four units on the diode side against one
XMA1 coll_a coll_a supply supply sg13_hv_pmos w=16u l=4u ng=2
XMA2 coll_a coll_a supply supply sg13_hv_pmos w=16u l=4u ng=2
XMA3 coll_a coll_a supply supply sg13_hv_pmos w=16u l=4u ng=2
XMA4 coll_a coll_a supply supply sg13_hv_pmos w=16u l=4u ng=2
XMB coll_b coll_a supply supply sg13_hv_pmos w=16u l=4u ng=2

* output stage, Miller compensated
XOUT VREF coll_b supply supply sg13_hv_pmos w=3u l=1u
XBLEED VREF VSS VSS rhigh w=1u l=180u
XCC coll_b VREF cap_cmim w=14u l=14u

* The output gate is tied to the supply through 0.5 pF so that a fast rise
* of VBST does not turn the output device on. Without it VREF followed VBST
* up and the npn saturated. With 0.2 pF the start-up was twice as fast, but
* the whole pump stalled on an npn at 174 ns.
XCG supply coll_b cap_cmim w=18u l=18u
XCR VREF VSS cap_cmim w=26u l=26u

* start-up: while VREF is below about a threshold, sense is high and a
* pmos lifts VREF until the npn conduct. Lifting VREF instead of pulling the
* output gate down leaves that gate near its working point.
* The sense node is kicked up with the supply. With the long pull-up alone,
* VBST rising slowly under the whole pump's load left the start-up off with
* VREF near 0.1 V at 220 ns, and the solver stalled on the idle npn there.
XSP sense VSS supply supply sg13_hv_pmos w=0.5u l=10u
XCS supply sense cap_cmim w=8u l=8u
XSN sense VREF VSS VSS sg13_hv_nmos w=2u l=1u
XSIN sense_b sense VSS VSS sg13_hv_nmos w=0.5u l=1u
XSIP sense_b sense supply supply sg13_hv_pmos w=0.5u l=1u
XSK VREF sense_b supply supply sg13_hv_pmos w=2u l=1u
.ends bandgap
