* Hamcap kicked pmos switch (S2 to S5)

* The switch closes when CLOSE rises: its gate is kicked down from its own
* well by a VBST driver, so the gate charge comes from VBST. A pair of
* keepers to the well holds the gate at the well while open. The cell has
* no path that can pull the gate below the well at DC, so with the drivers
* at rest it always settles open.
.subckt switch_kick T1 T2 W GATE CLOSE CLOSEB VBST VSS wsw=400u ngsw=40 ck=2p

* kick drivers, VBST domain
* 40 um pull-up moves 2 pF by 2 V in about 1 ns
XKNP kick CLOSE VBST VBST sg13_hv_pmos w=40u l=0.45u ng=8
XKNN kick CLOSE VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4
XKPP kick_b CLOSEB VBST VBST sg13_hv_pmos w=4u l=0.45u
XKPN kick_b CLOSEB VSS VSS sg13_hv_nmos w=2u l=0.45u

* kick capacitors, bottom plates on the driven side
* ck is about three times the switch gate, so about 70 % of VBST arrives
XCK GATE kick cap_cmim w={sqrt(ck/1.5e-3)} l={sqrt(ck/1.5e-3)}
XCKB keep_b kick_b cap_cmim w=8u l=8u

* keepers
XPK1 GATE keep_b W W sg13_hv_pmos w=4u l=0.5u
XPK2 keep_b GATE W W sg13_hv_pmos w=1u l=0.5u

* switch
XS T1 GATE T2 W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

* estimated wire loads
XWG GATE VSS cparasitic c=30f
XWK kick VSS cparasitic c={ck*0.02}
.ends switch_kick
