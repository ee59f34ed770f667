* Hamcap floating gate driver for the 3.2 V supplies of S6 and S9

* Driver for a 3.2 V floating supply (S6 and S9). A VBST kick cannot flip
* a latch across 3.2 V, so the latch sits on W and a node MID an nmos
* threshold above F, and an inverter from W to F reads it.
.subckt float_driver_hv W F GATE OPEN_B SET REFRESH RAIL VBST VSS cb=15p wp=24u ngp=6 wn=24u ngn=4 wref=6u ngref=2 wcas=6u ngcas=2 cc=150f lfn=0.6u

* MID, one nmos threshold above F, so that the latch still spans more
* than a volt after the bootstrap capacitor has given up two closings
* The capacitor to W carries MID through the well edges. The bias is all
* VG9 load: at 20 um MID's diode carried 1.8 uA while open and 3.6 uA while
* closed (S9, tt), and the first inverter's nmos, held near threshold by
* MID, another 1.2 uA.
XMB mid F W W sg13_hv_pmos w=0.3u l=60u
* 4 um diode, so that MID stays near a threshold above F when an opening
* dumps IN into it; at 1 um the inverter below saw 1.3 V on its nmos
* (ss_hot)
XMD mid mid F F sg13_hv_nmos w=4u l=0.6u
XMC W mid cap_cmim w=11.5u l=11.5u

* local kick pair, VBST level, so that both coupling capacitors move
* within one inverter delay of each other; each drives 150 fF
XK1P kick_b SET VBST VBST sg13_hv_pmos w=4u l=0.45u
XK1N kick_b SET VSS VSS sg13_hv_nmos w=2u l=0.45u
XK2P kick kick_b VBST VBST sg13_hv_pmos w=8u l=0.45u
XK2N kick kick_b VSS VSS sg13_hv_nmos w=4u l=0.45u

* IN rides above a falling well, held back by its kick capacitor. With
* the 0.4 pF store that put 3.38 V across the inverter below (ss_cold).
* The larger store makes an idle latch take longer to leak open.
XL kick kick_b in in_b W mid float_latch cc={cc} cstore=2p
XISL mid W VSS isolbox w=10u l=8u

* IN is read directly, both edges fast. A DC shifter here closed on its
* slow edge, 6 to 11 ns late. With IN at MID the nmos carries less than
* the MID bias, as XMD is four times wider.
XAP a in W W sg13_hv_pmos w=4u l=0.5u
XAN a in F F sg13_hv_nmos w=1u l=0.6u

XBP b a W W sg13_hv_pmos w=8u l=0.5u
* 2 um: at 4 um the faster opening pulled the S6 well 0.2 V below VSS
* and its bench stalled at ff_hot
XBN b a F F sg13_hv_nmos w=2u l=0.6u
* 24 um pmos: the opening gate charge comes through the well tie, and
* at 30 um the well fell 0.24 V below VSS and F 0.12 V below VG9 (ss_cold)
XFP GATE b W W sg13_hv_pmos w={wp} l=0.5u ng={ngp}
* The output nmos holds a closed gate to F while the well moves; S6 sets
* it to 48 um of 0.45 um, since its well is lifted while closed (switch_s6)
XFN GATE b F F sg13_hv_nmos w={wn} l={lfn} ng={ngn}
XISO F W VSS isolbox w=24u l=14u

* opening detector, as in float_driver but from the latch node IN, which
* sits at MID while open, so the pull-down on B is kept weak. The device
* on GATE sits next to W, so that the node between the two is held at W
* while closed. With IN next to W it floated, and a closing lifted it
* more than 3.3 V from OPENING.
XOP1 open_p GATE W W sg13_hv_pmos w=8u l=0.5u
XOP2 opening in open_p W sg13_hv_pmos w=8u l=0.5u
XON1 opening b F F sg13_hv_nmos w=0.3u l=6u
XON2 opening GATE F F sg13_hv_nmos w=1u l=0.6u
* drives about 0.3 pF of tie gate within half a nanosecond
XOBP OPEN_B opening W W sg13_hv_pmos w=4u l=0.5u
XOBN OPEN_B opening F F sg13_hv_nmos w=8u l=0.6u ng=2

XCB W F cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}

* refresh switch, cascoded. Until the first refresh F sits at W, which is
* above VSS (S6 reaches 2 VIN in step-up if its first refresh comes in an
* inverse), so a single device would see more than 3.3 V from VG9. The
* cascode, gated from VSS in its own p-well, keeps the rail-side device
* below 2.6 V. In saturation it also limits the current of the first
* refresh after power-up, which the well tie must carry.
XRF ref_mid REFRESH RAIL RAIL sg13_hv_nmos w={wref} l=0.6u ng={ngref}
XRC F VSS ref_mid ref_mid sg13_hv_nmos w={wcas} l=0.6u ng={ngcas}
XISC ref_mid VSS VSS isolbox w=8u l=8u
* REFRESH falling kicked the bare ref_mid 0.11 V below VG9 through the
* refresh device, 3.31 V from the cascode gate (tt)
XCRM ref_mid VSS cap_cmim w=5.8u l=5.8u
XISR RAIL VSS VSS isolbox w=8u l=8u

XWF F VSS cparasitic c={0.006*cb+10f}
XWG GATE VSS cparasitic c=40f
.ends float_driver_hv
