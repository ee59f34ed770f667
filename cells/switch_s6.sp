* Hamcap S6, a2 to b1 in both transfers

* In step-up S6 closes like the other kicked switches. In inverse both
* terminals fall to -VIN over a grounded well, which needs a gate near
* -3 VIN that follows a2 down. A boost capacitor from a2 is charged to
* 2 VIN during step-up (bottom plate grounded by the pmos SZ) and joined
* to the gate in inverse by the isolated nmos SQ, so the gate stays 2 VIN
* below a2 while a2 moves and never stands more than 2 VIN from it.
.subckt switch_s6 A2 B1 W GATE CLOSE CLOSEB UPB_L INV_L VBST VSS NW wsw=300u ngsw=30 ck=2p cb=10p

* kick drivers, VBST domain
XKNP kick CLOSE VBST VBST sg13_hv_pmos w=40u l=0.45u ng=8
XKNN kick CLOSE VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4
* 16 um keeper-kick driver into 0.3 to 0.5 pF
XKPP kick_b CLOSEB VBST VBST sg13_hv_pmos w=16u l=0.45u ng=4
XKPN kick_b CLOSEB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2

* kick capacitors
XCK GATE kick cap_cmim w={sqrt(ck/1.5e-3)} l={sqrt(ck/1.5e-3)}
XCKB keep_b kick_b cap_cmim w=14u l=14u

* keepers
* keep_b stays where the opening kick left it, about 1.4 V below the well,
* so XPK1 stays on while the well moves. 20 um carries the 1 mA that a 2 V
* well edge of a few ns needs.
XPK1 GATE keep_b W W sg13_hv_pmos w=20u l=0.5u ng=4
* XPK2 turns XPK1 off as soon as the gate goes down, so the latch
* regenerates even when keep_b starts below the well
XPK2 keep_b GATE W W sg13_hv_pmos w=6u l=0.5u

* boost capacitor, top plate on a2
* cb is about four times the rest of the gate node, so the gate follows
* about 80 % of the a2 swing
XCB A2 boost cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}
XWB boost VSS cparasitic c={cb*0.006}

* boost ground, on in step-up (UPB_L at VNEG)
* 10 um grounds the plate in a 45 ns step-up; the plate moves about 1 pC
XSZ boost UPB_L VSS VSS sg13_hv_pmos w=10u l=0.5u ng=2

* boost to gate, on in inverse (INV_L at VSS)
* the p-well follows the lower of gate and boost plate
* 20 um shares the boost plate with the gate within about 1 ns
XSQ GATE INV_L boost sq_well sg13_hv_nmos w=20u l=0.6u ng=4
* well selector devices carry only junction and displacement current
XSW1 sq_well boost GATE sq_well sg13_hv_nmos w=2u l=0.6u
XSW2 sq_well GATE boost sq_well sg13_hv_nmos w=2u l=0.6u
XISO sq_well NW VSS isolbox w=20u l=12u

* switch, 300 um: about 44 ohm in step-up and 73 ohm in inverse
XS A2 GATE B1 W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

* estimated wire loads
XWG GATE VSS cparasitic c=30f
XWK kick VSS cparasitic c={ck*0.02}
.ends switch_s6
