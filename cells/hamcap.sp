* Hamcap top level

.subckt hamcap VIN VDD VSS CLK EN TEST VGH VGL

XPHASE CLK pc pcl pt ptl VDD VSS phase_gen
XSEQ pc pcl pt ptl EN TEST chg late up inv invl tie6 hold VDD VSS phase_sequencer
XCORE chg late up inv pc pt VGH VGL a1 b1 a2 b2 vbst vneg VIN VDD VSS core

* flying and output capacitors, bottom plates on b1, b2 and ground
XC1 a1 b1 VSS cap_array bottom_load=1.2p
XC2 a2 b2 VSS cap_array bottom_load=1.2p
XCGH VGH VSS VSS cap_array bottom_load=0
XCGL VGL VSS VSS cap_array bottom_load=0

* estimated wiring between core and capacitor arrays
XWA1 a1 VSS cparasitic c=0.5p
XWB1 b1 VSS cparasitic c=0.5p
XWA2 a2 VSS cparasitic c=0.5p
XWB2 b2 VSS cparasitic c=0.5p
.ends hamcap
