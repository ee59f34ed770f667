* Hamcap latch on a floating supply, kicked through small capacitors

* Latch kicked through small capacitors from complementary VBST-level
* edges. SET rising with SETB falling closes it (IN to HIGH, INB to LOW). HIGH and LOW are
* the floating supply (a well W and its bootstrap node F, or VSS and a
* negative rail).
.subckt float_latch SET SETB IN INB HIGH LOW cc=30f cstore=0.4p

* coupling capacitors, bottom plates on the driven side
* 30 fF against about 12 fF on each latch node moves it by about 70 % of VBST
XCS IN SET cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}
XCR INB SETB cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}

* cross-coupled pair
* sized to hold a node against a 2 V well edge of 1 ns through 30 fF
XNI IN INB LOW LOW sg13_hv_nmos w=0.5u l=0.6u
XPB INB IN HIGH HIGH sg13_hv_pmos w=1u l=0.5u
XNB INB IN LOW LOW sg13_hv_nmos w=0.5u l=0.6u

* The closed state is held from a store that is refilled only while the
* latch is open, and a long nmos bleeds IN. If no opening edge arrives, the
* store runs down and the latch falls open after about half a microsecond.
XPI IN INB store HIGH sg13_hv_pmos w=1u l=0.5u
XPS store open_b HIGH HIGH sg13_hv_pmos w=0.3u l=0.5u
XOP open_b INB HIGH HIGH sg13_hv_pmos w=0.3u l=0.5u
XON open_b INB LOW LOW sg13_hv_nmos w=0.3u l=0.6u
XCST store HIGH cap_cmim w={sqrt(cstore/1.5e-3)} l={sqrt(cstore/1.5e-3)}
XLK IN HIGH LOW LOW sg13_hv_nmos w=0.3u l=40u
.ends float_latch
