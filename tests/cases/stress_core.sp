* Two kit transistors in a core below x1, for the all-device stress test

.lib cornerMOShv.lib mos_tt

.subckt core a g s c g2
Xhigh a g s 0 sg13_hv_nmos w=1u l=0.6u
Xlow c g2 0 0 sg13_hv_pmos w=1u l=0.5u
.ends core

.subckt top a g s c g2
Xcore a g s c g2 core
.ends top

* 2.5 V from drain to bulk at 60 ns, 1.75 V from drain to bulk at 150 ns
Va a 0 pwl(0 0 50n 0 60n 2.5 70n 0)
Vg g 0 0.2
Vs s 0 0.1
Vc c 0 pwl(0 0 140n 0 150n -1.75 160n 0)
Vg2 g2 0 0
X1 a g s c g2 top

.save allv
.control
set num_threads=1
listing e > devices.txt
tran 1n 200n
write nodes.raw
.endc
.end
