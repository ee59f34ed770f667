* Hamcap top level

* VGHS and VGLS are the core's own connections to the outputs (S7's well
* selector and the VGL clamp), brought out so that a bench can measure what
* the core draws besides S7's and S9's channels. Tie them to VGH and VGL.
* The ic_ parameters start capacitors at a level for benches that begin near
* the settled state; the default leaves every capacitor without one.
.subckt hamcap VIN VDD VSS CLK EN TEST VGH VGL VGHS VGLS
+ ic_gh=1e10 ic_gl=1e10 ic_fly=1e10 ic_bst=1e10 ic_ndd=1e10 ic_neg=1e10 ic_g9=1e10

* clock and phases
XPHASE CLK pc pcl pt ptl VDD VSS phase_gen
XSEQ pc pcl pt ptl EN TEST chg late up inv invl tie6 hold VDD VSS phase_sequencer

* auxiliary rails, running from the clock before EN
XVBST pc VIN VDD vbst VSS boost_rail ic={ic_bst}
XVNDD pc VDD vndd VSS ndd_rail ic={ic_ndd}
XVNEG pc VDD vbst vneg VSS neg_rail ic={ic_neg}
XVREF vbst vref VSS bandgap
XVG9 pc pt VDD vbst vref vg9 VSS gate_rail ic={ic_g9}

XCORE chg late up inv invl tie6 VGH VGHS VGL VGLS a1 b1 a2 b2 VIN VDD vbst vndd vneg vg9 VSS core

* flying and output capacitors, bottom plates on b1, b2 and ground
XC1 a1 b1 VSS cap_array bottom_load=1.2p ic={ic_fly}
XC2 a2 b2 VSS cap_array bottom_load=1.2p ic={ic_fly}
XCGH VGH VSS VSS cap_array bottom_load=0 ic={ic_gh}
XCGL VGL VSS VSS cap_array bottom_load=0 ic={ic_gl}

* estimated wiring between core and capacitor arrays
XWA1 a1 VSS cparasitic c=0.5p
XWB1 b1 VSS cparasitic c=0.5p
XWA2 a2 VSS cparasitic c=0.5p
XWB2 b2 VSS cparasitic c=0.5p
.ends hamcap
