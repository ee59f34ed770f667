* Hamcap kicked pmos switch (S2 to S5)

* The switch closes when CLOSE rises: its gate is kicked down from its own
* well by a VBST driver, so the gate charge comes from VBST. A pair of
* keepers to the well holds the gate at the well while open. The cell has
* no path that can pull the gate below the well at DC, so with the drivers
* at rest it always settles open.
.subckt switch_kick T1 T2 W GATE CLOSE CLOSEB VBST VSS wsw=400u ngsw=40 ck=2p ckb=0.3p cgw=40f

* kick drivers, VBST domain
* 40 um pull-up moves 2 pF by 2 V in about 1 ns
XKNP kick CLOSE VBST VBST sg13_hv_pmos w=40u l=0.45u ng=8
XKNN kick CLOSE VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4
* The keeper kick must land before the main kick, or XPK1 is still on and
* eats it, so this driver is sized for a faster edge than the main one.
* 16 um keeper-kick driver into 0.3 to 0.5 pF
XKPP kick_b CLOSEB VBST VBST sg13_hv_pmos w=16u l=0.45u ng=4
XKPN kick_b CLOSEB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2

* kick capacitors, bottom plates on the driven side
* ck is about three times the switch gate, so about 70 % of VBST arrives
XCK GATE kick cap_cmim w={sqrt(ck/1.5e-3)} l={sqrt(ck/1.5e-3)}
XCKB keep_b kick_b cap_cmim w={sqrt(ckb/1.5e-3)} l={sqrt(ckb/1.5e-3)}

* keepers
* keep_b stays where the opening kick left it, about 1.4 V below the well,
* so XPK1 stays on while the well moves and the gate follows the well both
* ways. 20 um carries the 1 mA that a 2 V well edge of a few ns needs.
* XCKW lets keep_b follow part of a well swing. S3's well rises by 2 VIN in
* step-up, and without it keep_b would sit 3.6 V below the well.
XPK1 GATE keep_b W W sg13_hv_pmos w=20u l=0.5u ng=4
* XPK2 turns XPK1 off as soon as the gate goes down, so the latch
* regenerates even when keep_b starts below the well
XPK2 keep_b GATE W W sg13_hv_pmos w=6u l=0.5u
XCKW W keep_b cap_cmim w={sqrt(cgw/1.5e-3)} l={sqrt(cgw/1.5e-3)}

* switch, width from core.sp: 400 um (S2 to S4) is about 33 ohm and 350 um
* (S5) about 38 ohm at Vgs -1.5 V
XS T1 GATE T2 W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

* estimated wire loads
XWG GATE VSS cparasitic c=30f
XWK kick VSS cparasitic c={ck*0.02}
.ends switch_kick
