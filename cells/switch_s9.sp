* Hamcap S9, b2 to VGL in the inverse phase

* S9 conducts with both terminals near VGL and its well at ground, so body
* effect puts |Vt| near 1.2 V. Its gate is kicked by a cascoded driver that
* swings from VBST down to VNEG, about 4 V, and a diode string to ground
* stops the gate at about 3.2 V below ground. The string is the only thing
* that sets the closed level, so it is the first figure to check at each
* corner.
.subckt switch_s9 B2 VGL W GATE CLOSE_H CLOSEB_H CLOSE_L VBST VNEG VSS NW wsw=250u ngsw=25 ck=2.5p

* cascoded kick driver
* pull-up off while CLOSE_H is high; pull-down on while CLOSE_L is at VSS
* 40 um and 20 um legs swing the 5 pF plate by 3.8 V in about 2 ns
XPT pull_up CLOSE_H VBST VBST sg13_hv_pmos w=40u l=0.45u ng=8
XPC kick VSS pull_up VBST sg13_hv_pmos w=40u l=0.5u ng=8
XNC kick VSS pull_down VNEG sg13_hv_nmos w=20u l=0.6u ng=4
XNB pull_down CLOSE_L VNEG VNEG sg13_hv_nmos w=20u l=0.6u ng=4
XISO VNEG NW VSS isolbox w=20u l=12u

* keeper kick, VBST domain
* 16 um keeper-kick driver into about 0.4 pF
XKPP kick_b CLOSEB_H VBST VBST sg13_hv_pmos w=16u l=0.45u ng=4
XKPN kick_b CLOSEB_H VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2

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

* 4 um diodes take only the excess of each kick
* gate clamp, three diode-connected pmos from ground in grounded wells
XD1 clamp_1 clamp_1 VSS VSS sg13_hv_pmos w=4u l=0.5u
XD2 clamp_2 clamp_2 clamp_1 VSS sg13_hv_pmos w=4u l=0.5u
XD3 GATE GATE clamp_2 VSS sg13_hv_pmos w=4u l=0.5u

* switch, 250 um: about 210 ohm at the -3.2 V gate with 1.8 V of body bias,
* the 200 ohm target
XS B2 GATE VGL W sg13_hv_pmos w={wsw} l=0.5u ng={ngsw}

* estimated wire loads
XWG GATE VSS cparasitic c=30f
XWK kick VSS cparasitic c={ck*0.02}
.ends switch_s9
