Design notes
============

These notes keep what went wrong on the way, why, and what was changed.
Each figure names the run that made it. Block figures come from ``make
block-NAME CORNER=...`` on the schematic, whole-pump figures from ``make
run-pump`` or ``make run-rise`` or from the sign-off run named with them,
all with ngspice 45 and one thread. The revised gate drive comes first; the
first cut's notes follow it.

Revised gate drive
------------------

The notes below follow the revision of the plan around floating drivers
(architecture, sections Rails and Switches and gate drive). Block figures
come from ``make block-NAME CORNER=...`` on the schematic, whole-pump figures
from ``make run-pump`` or from the sign-off run named with them.

Settled figures
   hamcap/measure.py takes the means of the last two whole 0.4 us windows
   (two refresh periods each) and refuses every settled figure when either
   rail moved by more than 2 mV between them. The bound is about a tenth of
   the margin that the budget leaves on VGH at ss_cold, and at the first
   cut's time constants (near 0.6 us) a rail that passes it is within about
   3 mV of its final value. tests/test_measure.py holds the rule to an
   ideal-RC rail that has not settled (refused) and to one that has (its
   known mean and 10 % rise time).

Phase generator with fewer edges
   The six- and ten-stage delay chains of the first cut made about half the
   pump deck's CPU time, because every stage edge forces a small time step.
   Four stages a chain with longer channels (``lchain`` 1.25 um, the late
   chains 1.85 um and tapped after two stages) give the same gaps. Logic
   alone (phase_gen and the sequencer, 1.55 us, trap with a 1 ns largest
   step) fell from 43 s to 24 s of CPU. Gap between charge and transfer and
   late delay, in ns: tt 3.65 and 3.94, ss_cold 4.01 and 3.99, ss_hot 5.37
   and 5.75, ff_hot 3.49 and 4.02.

S5 from a static driver
   S5's well never leaves VIN, so its gate needs no floating supply. A
   static shifter between VIN and VNDD drives the 400 um switch to VNDD,
   for a Vgs of -(VIN + VDD). Its pull-ups see only VIN of drive and are
   40 um against 0.3/3 um latch devices (``make block-s5_drive``): at
   ss_cold S5 closes in 6.9 ns and opens in 2.4 ns with Vgs -2.03 V, at
   ff_hot 6.3 and 1.5 ns with -2.37 V. Only the opening races the charge
   phase.

Initial conditions on capacitors
   An ``.ic`` on a node leaves the inner node of the kit's cap_cmim at zero,
   and the first time step then fails. The pump deck therefore hands its
   starting levels to the capacitor arrays as an ``ic`` parameter.

Conditionals in cells
   The sign-off copies each cell with its ``.if``, ``.else`` and ``.endif``
   lines removed, so both branches end up in the netlist. No cell uses
   ``.if``. Variants are subcircuits of their own (for example
   switch_float and switch_float_iso).

Isolated wells and the time step
   The isolbox diodes stop the solver ("timestep too small", or a run that
   crawls at femtosecond steps) whenever an isolated p-well or its ring is
   driven a diode beyond its neighbour, even briefly. On the first cut's
   whole pump (tt, VIN 0.95 V) gmin, rshunt, abstol, itl4, xmu and gear did
   not help, while trap with ``chgtol=1e-15`` and a 1 ns largest step ran.
   Every stall that was traced came from a node pushed beyond its rail
   through a coupling capacitor or a well below its terminal, and was fixed
   in the circuit.

Solver for the whole pump
   The sequencer's flip-flops decide how the whole pump must be integrated.
   Its bench (phase_gen and the synthesised sequencer, 1.55 us at tt, twelve
   transfers) counts transfers that do not alternate:

   ====================================  ==================  ========
   Method and largest step               Alternation errors  CPU (s)
   ====================================  ==================  ========
   trap, 1 ns                            5                   17.8
   trap, 0.5 ns                          5                   23.6
   trap, 0.2 ns                          0                   36.7
   trap, reltol 1e-4, 1 ns               0                   48.4
   gear, 1 ns                            0                   29.9
   gear, 0.2 ns                          0                   44.9
   gear, trtol 20, 1 ns                  0                   5.0
   ====================================  ==================  ========

   In the whole pump with trap at 1 ns the sequencer gave three step-ups
   for every inverse. Gear with a truncation tolerance of 20 stopped the
   solver at 133 ns on an isolated-well diode of the VNDD rail, so the pump
   and rise decks run gear at its default tolerance (7) with a 1 ns largest
   step. The floating-driver and VG9 benches set their own tolerance of 7,
   because at 20 a kicked latch failed to flip (S9 at ss_cold).

Bandgap from zero
   Started with VBST already at its level (a capacitor initial condition),
   the bandgap's npn stopped the solver at 27 ns, so the pump deck lets VBST
   come up from zero with the supplies.

Floating drivers
   Each pmos switch whose well moves (S1 to S4, S6, S9) has an inverter
   between its well W and a bootstrap node F, fed by a latch on the same
   supply that is flipped through small coupling capacitors and bleeds to
   the open state. F is refreshed from its rail (VNDD for S1 and S2, VNEG
   for S3 and S4, VG9 for S6 and S9) only while W sits at its low level, and
   a well tie on the late phase puts W exactly on that level first. The 3.2 V
   driver of S6 and S9 cannot flip its latch with a VBST kick across the
   whole supply, so its latch spans W to a node MID above F and a DC shifter
   brings the state down to F. Figures from ``make block-float_s1``,
   ``block-float_s3``, ``block-float_s6`` and ``block-float_s9`` (schematic,
   the switch in a stand-in of its loop, rails from sources through a
   resistor and their reservoir), tt / ss_cold / ss_hot / ff_hot:

   .. list-table::
      :header-rows: 1

      * - Figure
        - S1
        - S3
      * - closed Vgs after inverse (V)
        - -2.190 / -2.008 / -1.976 / -2.361
        - -2.185 / -2.023 / -1.992 / -2.346
      * - closed Vgs after step-up (V)
        - -2.189 / -2.006 / -1.979 / -2.361
        - -2.185 / -2.023 / -1.990 / -2.345
      * - VB less the closed Vgs after step-up (V)
        - 0.010 / 0.023 / 0.050 / 0.009
        - 0.015 / 0.007 / 0.039 / 0.025
      * - bootstrap droop over a closing (V)
        - 0.101 / 0.045 / 0.013 / 0.119
        - 0.101 / 0.043 / 0.011 / 0.115
      * - well against its tie terminal (V)
        - -0.005 / -0.011 / -0.021 / -0.004
        - -0.002 / -0.001 / -0.005 / -0.003
      * - rail charge per closing (pC)
        - VNDD 2.94 / 2.46 / 2.57 / 3.47
        - VNEG 2.94 / 2.48 / 2.50 / 3.45
      * - largest terminal pair in the cell (V)
        - 2.95 / 2.94 / 3.01 / 3.10
        - 2.95 / 2.61 / 2.69 / 3.23

   With the 3.2 V driver of S6 and S9 (``make block-float_s6``,
   ``block-float_s9``, tt / ss_cold / ss_hot / ff_hot), S9's gate at the end
   of the inverse is -3.190 / -3.195 / -3.180 / -3.185 V and S6's closed Vgs
   in step-up -2.881 / -2.874 / -2.768 / -2.873 V. S6 closes in 1.5 to 2.1 ns
   and S9 in 1.1 to 1.4 ns from the cell's phase input. Each closing takes
   4.4 to 5.1 pC from VG9 for S6 and 3.0 to 3.3 pC for S9. The largest
   terminal pair in either cell and its VG9 shifters is 3.293 V (S9, tt),
   about 10 mV inside the limit with VG9 at exactly -3.20 V.

   The coupling capacitors of the S1 to S4 latch were first 30 fF. On the
   drawn trial the latch's wiring (26 fF on IN and 17 fF on INB, 7 fF of it
   between the two) kept it from flipping at every corner, and on the
   schematic 2 fF more on a node was enough to stop it at tt. At 90 fF
   the drawn S3 closes at every corner (row s3_ron) and the block benches
   keep their figures (S3 after step-up, VB less Vgs 0.015 / 0.007 / 0.040 /
   0.025 V).

Closing edge of the 3.2 V driver
   The DC shifter between the latch and the output stage closed on its slow
   edge, so S6 and S9 reached F only 6 to 11 ns into the transfer, and in
   the whole pump S6 closed some 15 to 20 ns into the 46 ns step-up. A
   strong nmos stack on each shifter output closed S6 in 4.8 and 4.0 ns but
   slowed the opening from 3.6 to 5.0 ns. The latch low is MID, about a
   threshold above F, so the shifter was replaced by a plain inverter from W
   to F driven by IN, with a wider kick pair (it drives 150 fF on each side)
   and a 24 um final nmos. A 4 um MID diode brought the opening after an
   inverse at ss_hot back from 4.2 to 3.3 ns. A 4 um second-stage nmos
   opened faster still, but the well then fell 0.18 V below VSS and the S6
   bench stalled at ff_hot, so it stays at 2 um.

Stress of the 3.2 V driver
   IN rides above a falling well, held back by its kick capacitor. With a
   0.4 pF latch store this put 3.38 V across the new inverter at ss_cold, a
   1.2 pF store 3.32 V and a 2 pF store 3.29 V (ss_cold at VIN 1.05 V and
   VDD 1.32 V). The node between the two pmos of the opening detector
   floated while the switch was closed and reached 3.40 V from OPENING. A
   40 fF hold capacitor produced a false opening pulse at every closing, so
   the two devices were swapped, with the one gated by GATE next to W. At
   the opening after an inverse the well fell 0.24 V below VSS with a 30 um
   final pmos, and F went 3.32 V from the refresh cascode's gate; a 24 um
   pmos and a 160 um tie cure it. 50 fF on the cascode node and 10 and 20 fF
   on the VG9 shifters' outputs keep the remaining kicks inside 3.3 V.

Width of S6
   A DC operating point at ss_cold gives S6 26.7 ohm at 440 um in the
   inverse (gate -3.14 V, terminals -0.95 V, well 0 V) and 16.4 ohm in
   step-up (Vgs -2.87 V). The inverse sets the width, so S6 stays at 440 um
   and about 1 ohm above the 25 ohm target.

Refresh shifters waking on
   In the S9 bench at tt the VNDD-to-VNEG shifter of S9's refresh woke with
   its output at VSS while the rails ramped, because its inputs swing only
   VNDD while its loads see VNEG, and x_b, with the larger gate load, fell
   first. The refresh then pulled F to -0.87 V and the well to -0.68 V, and
   the run crawled at 406 ns. 20 fF capacitors in float_shift, from x to its
   low rail and from x_b to its high rail, make every shifter wake off, and
   the same capacitors make the 3.2 V driver wake open.

First refresh pulling the well below ground
   The first refresh after power-up charges the whole bootstrap capacitor.
   With 30 pF, an 8 um refresh and a 4 um tie, S9's well went to -0.70 V at
   ff_hot and the solver stopped. With 10 pF, a 3 um cascode and a 20 um tie
   the well stays within 0.12 V of ground. S3 showed the same at ff_hot and
   now has a 3 um refresh and a 20 um tie (2 um left VB 60 mV short).

Tie letting go before the refresh
   The late tie turned off about 0.5 ns before the refresh, whose chain into
   VG9 or VNEG is slower, and a refresh still running pulled the well
   negative until the solver stopped (447 ns, S9 at tt and ff_hot). Each late
   tie is now driven through a stage with a slow pull-down, so it lets go a
   few nanoseconds after the phase falls.

Latch span and kick of the 3.2 V driver
   With MID two nmos thresholds above F the latch spanned only 1.1 V and S6
   closed about 25 ns late in the inverse at tt. With one threshold a 45 fF
   kick no longer flipped the latch, 90 fF flipped it except at ss_hot, and
   150 fF flips it at every corner. The flip margin is thin: with a
   truncation tolerance of 20 S9 stayed open at ss_cold, so the driver
   benches set their own tolerance of 7.

S6 closed Vgs in step-up (three attempts)
   S6 closes in step-up with its refresh off, because W is at 2 VIN, and its
   15 pF bootstrap capacitor loses 0.24 V, so the closed Vgs is -2.80 to
   -2.83 V against a target of -3.1 V. 30 pF with the 4 um refresh (tt) left
   VB at 2.53 V before the inverse. 30 pF with an 8 um refresh and a 3 um
   cascode (ss_cold) halved the droop to 0.115 V, but the refresh did not
   finish within the inverse and Vgs stayed at -2.81 V. 300 um in place of
   440 um (ss_cold) gave -2.89 V. A bootstrap capacitor above about 16 pF
   also breaks the 0.1 pF limit on a floating supply's capacitance to ground.


Auxiliary rails
   Every rail runs from the phase generator's PC (and PT for VG9) from the
   first clock periods. Block figures (``make block-NAME``, tt / ss_cold /
   ss_hot / ff_hot, each rail under a load emulator of kit devices):

   .. list-table::
      :header-rows: 1

      * - Rail
        - Level (V)
        - Notes
      * - VBST (boost_rail, 80 pF flying)
        - 2.062 / 1.891 / 1.894 / 2.222
        - 200 uA emulator, ripple 138 to 161 mV, start 229 to 632 ns; at tt
          it draws 209 uW from VIN and 303 uW from VDD, almost all of it the
          emulator's own load
      * - VNDD (ndd_rail)
        - -1.100 / -0.994 / -0.995 / -1.209
        - 43 to 68 uA, start under 280 ns, 82 uW from VDD at tt
      * - VNEG (neg_rail, 30 pF flying)
        - -1.840 / -1.819 / -1.795 / -2.040
        - 23 to 79 uA, start 773 ns at tt, 183 uW from VBST at tt
      * - VREF (bandgap, Brokaw on VBST)
        - 1.0394 / 1.0435 / 1.0444 / 1.0338
        - start to 99 % in 0.98 to 1.91 us, overshoot under 6 mV, ripple
          2.4 to 3.3 mV; at ss_cold the last window still drifts 2.7 mV
      * - VG9 (gate_rail, 100 pF reservoir)
        - -3.177 / -3.212 / no figure / no figure
        - 61 uA pulsed load, VREF from a source; 129 uW from VBST and
          203 uW from VDD at tt; ripple 129 to 312 mV; ss_hot and ff_hot
          stop on mid's isolated-well diode (see VG9 at its real load)

   At the 5 to 17 uA load it was first built for, VG9 held -3.162 / -3.089 /
   -2.974 / -3.172 V and -3.150 to -3.219 V over five mismatch samples at tt,
   with VREF's mismatch (sigma 8.9 mV) worth about 27 mV at VG9.

Bandgap collectors in saturation
   The first bandgap held its collectors a threshold below the supply with
   cascodes and left the npn at a Vce of 0.07 V at ss_cold, so VREF sat at
   0.993 V (ss_cold) and 0.935 V (ss_hot) and still moved by 63 and 73 mV
   between windows. It is now a Brokaw core with a pmos mirror that sets a
   4:1 current ratio on top of the 1:8 area ratio, and a Miller-compensated
   pmos output. With 2 by 4 um mirror units a DC sweep at ss_cold found a
   false state near 1.42 V below a VBST of 1.9 V; 16 by 4 um units hold
   1.0435 V down to 1.5 V. A 1 by 1.2 um output pmos let the large npn
   saturate at ss_hot (0.989 V); 3 by 1 um keeps its collector near 0.9 V.

Bandgap inside the pump
   In the whole pump at tt the bandgap's npn stopped the solver at 772 ns
   with VBST at 1.77 V. Every stall in the pump came 2 to 8 ns after a rising
   CLK edge, with the npn off, starting, active or near saturation, so no
   single operating point explains it. A 0.5 pF capacitor from the output
   gate to the supply, a 96 fF kick from the supply to the start-up sense
   node and a 21.6 pF supply filter carried the pump trial past 1.2 us; with
   0.2 pF on the output gate it stalled at 174 ns. The fix is not robust: the
   VG9 bench at ff_hot stalls on the same npn.

VG9 under its real load
   S6 takes 4.4 to 5.1 pC from VG9 at each of its two closings in 200 ns and
   S9 3.0 to 3.3 pC at its one, about 70 uA, three times what the rail was
   first designed for. In the whole pump at tt VG9 fell from its starting
   -3.2 V to -2.48 V at 0.2 us and -1.45 V at 1.2 us, with the comparator
   firing every period, and S6 and S9 lost their drive. Attempts:

   #. A stronger rail (40 pF first-stage and 30 pF second-stage capacitors,
      20 pF on mid, doubled switches and plate drivers, no LDO) held
      -3.037 V at tt on its bench (69.4 uA) for 829 uW from VBST, but
      -2.677 V at ss_cold, and in the pump it pulled VBST down to 1.6 V and
      starved the bandgap. It was not kept.
   #. Series pull-ups enabled by the other plate, to stop the second stage's
      overlap current (at the smaller load): VG9 went from -3.122 V to
      -2.832 V at tt and the VBST power from 353 to 419 uW.
   #. Second-stage plates without the delay: -3.10 V to -2.53 V, VBST draw
      186 to 259 uA (tt). Series break devices on the latch gates: -3.163 V
      to -2.679 V, VBST power 317 to 806 uW (ff_hot).

   Splitting the stronger rail's supply at tt gave 312 uA into the second
   stage's plate drivers and 119 uA into the first at 69 uA of load, about
   6.5 times the load against 2 for a lossless two-stage ladder, and neither
   wider drivers nor a longer delay changed it. At ss_cold a lossless ladder
   from the 1.58 V that VBST then holds gives only -3.16 V. 70 uA at -3.2 V
   is 224 uW, close to half of the gate-drive budget before any conversion
   loss, so the next step is to cut the load (a narrower S6 in step-up, or
   S6's step-up closing taken from VNEG) or to feed the second stage from
   VNEG with a third stage on VDD.

Charge of the 3.2 V driver
   Sense sources on every device of float_driver_hv that ends on F split
   S6's 9.32 pC from VG9 per 200 ns (two closings, ``make block-float_s6``,
   tt) as follows. The final nmos passes 5.46 pC, which is the switch's own
   gate charge (5.43 pC flowed into S6's gate, 2.7 pC a closing). The
   OPEN_B nmos passes 1.37 pC, the charge of the 100 um well-tie pmos that
   it drives. Node B takes 0.85 pC, the MID diode 0.64 pC, the first
   inverter's nmos 0.40 pC, the opening detector 0.33 pC and bootstrap
   droop 0.25 pC. S9's 3.18 pC holds 1.17 pC of gate charge. Most of the
   rest is static: MID's bias pmos carried 1.8 uA while the switch was open
   and 3.6 uA while closed, and the first inverter's nmos, which MID holds
   near its threshold, 1.2 uA.

   A 60 um MID bias pmos (20 um before) cut S6 from 4.66 to 4.60 pC a
   closing and S9 from 3.18 to 2.94 pC (tt), with close times, closed Vgs
   and stress unchanged. A 60 um well-tie pmos in S6 cut its closing to
   4.40 pC, but the well then fell 0.20 V below VSS after the inverse and
   the largest terminal pair reached 3.32 V, so the tie stays at 100 um.

   .. list-table:: S6 and S9 with the 60 um MID bias (tt / ss_cold)
      :header-rows: 1

      * - Figure
        - S6
        - S9
      * - VG9 charge per closing (pC)
        - 4.60 / 4.31
        - 2.94 / 2.89
      * - refresh shifter's VG9 charge per 200 ns (pC)
        - 2.55 / 2.61
        - 7.67 / 7.84
      * - closed Vgs, step-up / inverse (V)
        - -2.883, -2.211 / -2.878, -2.304
        - gate at the end of the inverse -3.191 / -3.196
      * - close time (ns)
        - 1.67, 1.47 / 1.55, 1.38
        - 1.14 / 1.09
      * - largest terminal pair, cell / shifters (V)
        - 3.269, 3.271 / 3.273, 3.263
        - 3.294, 3.271 / 3.276, 3.280

Refresh shifters on VG9
   The shifters into VG9 draw more than the switches do. In S9's chain the
   VNEG stage's output rises about 20 ns after its complement falls, so for
   about 20 ns after each edge both inputs of the VG9 stage sit at VNEG,
   both of its input pmos conduct, and about 140 uA flow from VSS into VG9
   (float_s9 bench, ss_cold). Together the two chains add about 51 uA to the
   switches' 61 uA at tt. The VG9 bench emulates only the switches. With
   112 uA on the bench at tt the run stopped on the bandgap's npn at
   2.97 us, before the rail had settled, so the rail is not yet shown at
   the shifters' load.

VG9 at its real load
   The switches take 12.1 pC from VG9 in every 200 ns at tt (two S6
   closings of 4.60 pC and one S9 closing of 2.94 pC), 61 uA, and the
   bench's emulator now draws that. Three changes carry it:

   * Sense sources in the rail (tt, 70 uA) showed the second stage's input
     switches conducting backwards. Each gate fell over about 5 ns through
     the weak latch while its plate fell in 1 ns, and 2.4 to 2.8 mA flowed
     from mid into the falling flying node for about 2 ns. The start-up
     clamps, which tie an input switch's gate to its own flying node while
     the other node is high, are now 20 um, so the switch opens with its
     plate. The backward charge fell from 17 to 10 pC per 400 ns. A 4 um
     latch instead made it worse (VG9 -3.20 to -2.95 V, tt), since the
     latch then resisted its kick.
   * Second-stage flying capacitors of 20 and 30 pF (10 pF before) took VG9
     from -2.889 to -3.130 and -3.202 V at tt in 4 us runs. Doubled output
     switches, 60 pF in the first stage, wider first-stage switches or a
     stronger pre-driver changed it by less than 35 mV, and 60 um
     first-stage switches left the first stage stuck.
   * At ss_cold VBST itself was the limit. With both stages on VBST the
     rail drew 110 pC per 400 ns from it, VBST sat at 1.73 to 1.77 V, mid
     at -1.53 V and VG9 at -2.85 to -2.96 V. The second stage's LDO now
     runs from a doubler on VDD (two 50 pF capacitors) and only the first
     stage stays on VBST. The doubler's switches see one VDD between any two
     terminals, so they are thin-oxide devices, the nmos in a p-well on
     VDD. HV switches there had about 0.3 V of overdrive at ss_cold, the
     doubler collapsed to 1.3 V and VG9 settled at -1.14 V.

   The bandgap is not in the VG9 bench any more: on the pumped VBST and on
   a clean supply alike its npn stopped the solver under the sign-off
   options at tt, ss_cold, ss_hot and ff_hot (2.3 to 8.4 us). VREF comes
   from a 1.040 V source, within 6 mV of the bandgap's level on its own
   bench at every corner, so VREF's mismatch (sigma 8.9 mV, about 27 mV at
   VG9) is not in the mismatch samples. With gear the solver then stopped
   on mid's isolated-well diode in a quiet stretch (ss_cold 1.73 us,
   ff_hot 1.43 us); the bench now runs trap with a 1e-15 charge tolerance,
   as the floating-driver benches do.

   Figures from ``signoff sim signoff/hamcap.toml gate_rail --corner C
   --samples 0`` (schematic, 61 uA emulator, VREF 1.040 V). A dash is a run
   that the solver stopped on mid's isolated-well diode.

   .. list-table::
      :header-rows: 1

      * - Reservoir
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - 50 pF, VG9 (V)
        - -3.130
        - -3.164
        - -3.164
        - -3.250
      * - 50 pF, ripple (mV)
        - 509
        - 339
        - 338
        - 527
      * - 50 pF, drift between windows (mV)
        - +43
        - -55
        - -28
        - -16
      * - 100 pF, VG9 (V)
        - -3.177
        - -3.212
        - stopped at 1.63 us
        - stopped at 2.17 us
      * - 100 pF, ripple (mV)
        - 312
        - 129
        - \-
        - \-
      * - 100 pF, drift between windows (mV)
        - -35
        - -126
        - \-
        - \-

   With the 50 pF reservoir, five mismatch samples at tt (``--corner tt
   --samples 5``) gave errors of -43.4, +10.5 and -43.1 mV, and two samples
   stopped at 1.63 us on the same diode.

   The error of the mean is set by the regulation, not by capacity. Each
   fired period now moves VG9 by a few hundred millivolts, the comparator
   settles into patterns of several periods, and the mean of one 0.8 us
   window moves by up to 126 mV against the one before. At ff_hot the LDO
   no longer holds drive plus VBST to its sum (drive 2.16 V against about
   1.7 V), the lowest VG9 reached -3.47 V and the latch nmos of the input
   switches 3.40 V across its terminals. The next step is to make the
   regulation fine again (a lower LDO sum, and finding what lifts drive
   above the LDO's output at ff_hot) and to find what kicks mid's
   isolated well at start-up.

VNDD stress at ff_hot
   The first VNDD rail reached 1.341 V at ff_hot on a plate driver kicked
   while it switched during start-up. Smaller first stages (1/2 um) bring the
   plates within 1.327 V; the input inverter's output still reaches 1.332 V,
   12 mV over the rating.

Whole pump on the revised drive
   Each run below is ``make run-pump`` at tt (VIN 1.0 V, VDD 1.2 V, full
   load) from the deck's starting levels, schematic. They are the attempts
   at function_typical and vgh_min so far on the revised drive.

   .. list-table::
      :header-rows: 1

      * - Run
        - Circuit
        - What happened
      * - 1
        - driver and rail cells as first built, trap, 1 us
        - S1 and S2 never closed, S9's gate reached only -1.47 V and VGH fell
          to 0.14 V
      * - 2
        - floating drivers of S1 to S4 working on their benches, rail
          reservoirs started at their levels, trap, 1 us
        - the sequencer gave three step-ups for every inverse (see the solver
          note); S6 never closed in step-up and VGH fell from 1.87 to 0.87 V
      * - 3
        - as 2 on gear, with a resistor divider standing in for the
          bandgap (scratch only), 1.2 us
        - transfers alternate; S6 closed 15 to 20 ns into the step-up and VG9
          sat at -1.4 to -1.5 V; VGH peaked at 2.06 V and fell
      * - 4
        - as 3, 2.4 us
        - means over 200 ns from 1.6 to 2.4 us: VGH 2.103, 1.999, 1.874,
          1.763 V and VGL -0.762, -0.660, -0.557, -0.455 V, VG9 -1.26 V
      * - 5
        - S6 and S9 closing in 1 to 2 ns, the bandgap that runs in the pump,
          1.2 us
        - VGH 1.78 V and VGL -1.05 V at 1.2 us, VG9 -1.45 V with its pump
          firing every period

      * - 6
        - as 5, in ``signoff run signoff/hamcap.toml`` (CI), 3.2 us from the
          deck's starting levels
        - at tt VGH 2.384 then 2.400 V and VGL -1.210 then -1.258 V over the
          last two 0.4 us windows, still rising; at VIN 0.95 V 2.185 then
          2.238 V when the bandgap's npn stopped the solver at 2.92 us; ss_cold
          stopped at 0.48 us, ss_hot and ff_hot within 40 ps

   At ss_hot the early stop was traced (a run saving from t = 0): VG9 is
   started at -3.2 V by its capacitor's initial condition while VDD is still
   at zero, so the shifters into VG9 are unpowered, S9's refresh switch sees
   its gate 3 V above its source and conducts, and F and the well of S9 are
   pulled below ground within 20 ps. In runs 1 to 5 the pump lost ground
   because VG9 did not carry S6's and S9's refresh. With a -3.2 V source through 50 ohm standing in for VG9 (a
   scratch experiment) the run stopped at 0.92 us on the VNDD rail's
   isolated-well diode, so the pump has not yet been seen with a working
   VG9.

Start of the pump deck
   The pump deck used to start with ``uic`` from capacitor initial
   conditions (VGH, VGL, flying capacitors, VNDD, VNEG, VG9) and every other
   node at zero, with the supplies ramping in 50 ns. At ss_hot, ff_hot and
   the no-load runs that stopped within 40 ps: VG9 sat at -3.2 V while S9's
   bootstrap capacitor was empty, so S9's refresh pulled the capacitor and
   the well below ground. Putting the floating supplies at their rails by
   ``.ic`` moved the stop on, and showed the deeper fault. With every gate
   and latch at zero, S7 and S9 stood closed at t = 0, and VGH fell from
   2.27 to 1.46 V and VGL from -1.55 to -0.64 V in the first 25 ns (ss_hot,
   scratch run).

   The deck now starts from an operating point: supplies at their levels,
   EN low, and the outputs, flying capacitors, VBST, VNDD, VNEG, VG9, the
   six floating supplies and the switch wells held at the levels of a charge
   phase by ``.ic`` (no ``uic``). Every latch and gate then agrees with those
   levels (all nine switches open, gate on well, in the operating point at
   tt). Left free, S9's well sat 0.3 V below ground in the operating point,
   because the selector cannot pull a well whose terminals are both within a
   threshold of it, and the late tie then stopped the solver when it pulled
   the well up; the wells are held too. VREF is not held: held at 1.04 V the
   Brokaw loop sat at its rail and the first step failed. At -40 C the
   operating point failed on a singular matrix (the shifters' inner nodes)
   until 1 Tohm from every node to ground was added (``rshunt``).

   With these the pump starts cleanly. At tt, VIN 0.95 V (0.8 us run) the
   first step-up comes at 0.28 us, S1 to S9 open and close in order, and
   VGH, started at 2.27 V and drooping to 1.98 V before the first
   transfer, climbs back to a 2.31 V peak at 0.71 us with VGL near -1.4 to
   -1.5 V. 0.8 us runs at tt and ss_cold ran through; ss_hot and ff_hot
   stopped on the bandgap's npn at 0.33 and 0.23 us.

The bandgap's npn and the solver
   Every remaining stop names the bandgap's npn ("timestep too small ...
   xqa1"). The npn is not in a strange state there: at the stop of the rise
   run at tt (0.228 us) VBST is 1.2 V and VREF 0.39 V, in start-up, and in
   the pump the bandgap sits at its working point. At the failed step the
   Newton iterate inside the device has run away to Vbe = 12 V and
   Vbc = -10 kV (``show`` of the instance after the stop). VBIC limits its
   junction voltages but not the voltages across its internal resistors,
   which carry the quasi-saturation model. With self-heating off (rth = 0)
   the thermal node plays no part.

   Attempts, each on a case that stopped:

   .. list-table::
      :header-rows: 1

      * - Change
        - Result
      * - reltol 5e-4
        - mismatch sample 3 ran past its stop (0.17 us); the same at tt,
          VIN 0.95 V stopped at the first time point
      * - abstol 0.1 nA, vntol 10 uV or reltol 1e-4 alone
        - each ran past a 0.32 us stop at tt, VIN 0.95 V; abstol 0.1 nA then
          stopped at 0.13 us at ss_hot
      * - KLU in place of the default sparse solver
        - ran past that 0.13 us stop; rise at tt then stopped at 0.43 us
      * - KLU and abstol 0.1 nA (kept in both decks)
        - pump at tt and ss_cold ran 0.8 us; a full tt run stopped at 1.52 us,
          ss_hot at 0.33 us, ff_hot at 0.23 us, rise at tt at 0.228 us
      * - abstol 1 nA, itl4 40 or 100, pivrel 1e-2, gmin 1e-10 or 1e-9
        - no change, or an earlier stop
      * - the five-terminal npn with its thermal node on VSS
        - same stop (0.228 us, rise)
      * - the large npn listed before the small ones
        - ss_hot and ff_hot ran through 0.8 and 0.5 us, but the rise stopped
          at the same 0.228 us on the first large npn; with gmin 1e-9 added
          the rise ran through 1.5 us, while gmin 1e-9 with the usual order
          stopped ss_hot at 0.13 us and ff_hot at 0.18 us

   The longest held-start runs so far, schematic, full load:

   .. list-table::
      :header-rows: 1

      * - Run
        - Result
      * - ``make run-pump CORNER=ss_cold``, 3.2 us
        - ran through; means over the last two 0.4 us windows VGH 2.171
          then 2.162 V and VGL -1.007 then -0.988 V, still moving (the
          measurement refuses it); 1.28 mA from VIN and 1.19 mA from VDD
      * - tt, VIN 0.95 V, 2 us, large npn listed first and gmin 1e-9
          (scratch, only the solver's path differs)
        - VGH 2.2544, 2.2576, 2.2591, 2.2597 V and VGL -1.305, -1.293,
          -1.285, -1.279 V over 200 ns windows from 1.2 us; 1.71 mA from VIN
          and 1.88 mA from VDD, so about 15 % efficiency

   VGL is well short of -1.5 V at both, and the auxiliary rails draw more
   from VDD than the outputs deliver. The same deck at tt, nominal supplies,
   stopped at 1.52 us, with the 0.5 ns step at 0.58 us, and at VIN 0.95 V
   in its usual order at 0.12 us.

   With the VG9 rail on its VDD doubler (100 pF reservoir) the held start
   at ss_cold stopped at 11 ps on S9's well, with the operating point as
   before (VG9 -3.2 V, well 0 V, F -3.2 V, gate on the well), and the 0.6 us
   run at tt, VIN 0.95 V ran through. The cause of the ss_cold stop is not
   found yet.

   The stop moves with anything that changes the solver's path (the saved
   step sequence, the order of the instances, tolerances), so it is a
   numerical breakdown in the device and not a circuit fault that a setting
   hides. A known report against the kit, "Transient simulation converges on
   one computer but not on another" (IHP Open PDK issue tracker), shows the
   same stop with the npn after self-heating was turned off. The decks keep
   KLU, abstol 0.1 nA and the operating-point start; the pump and rise rows
   stay pending with the stop times.

CPU time
   One microsecond of the whole pump costs about 94 s of one core with trap
   (run 1) and 184 s with gear at its default tolerance (run 4: 2.4 us in
   441 s at tt). The logic alone, phase_gen and the sequencer, costs 30 s
   for 1.55 us on gear. A pump run of 3.2 us is therefore about 10 minutes
   of one core at tt and a rise run of 7 us about 22 minutes.

   A whole ``signoff run signoff/hamcap.toml`` of commit 0df7562 took
   7425 s of CPU (124 core-minutes) in 16.7 minutes on eight cores. Most of
   it went to the runs that ran furthest before a stop: the three ff_hot
   pump runs (35 minutes), the five pump mismatch samples (34) and the
   ss_cold rise run (15). That is over the 100 core-minutes that a 2-core
   machine can afford (pending cpu_budget).

Crossings
   Run once outside CI, on the schematic: the specification's slow and cold
   corner with the highest supplies (``CORNER=ss_cold VDD=1.05
   VDD_LOGIC=1.32``), fast and hot with the lowest (``CORNER=ff_hot VDD=0.95
   VDD_LOGIC=1.08``), and the passives against the transistors
   (``ss_cold_passive``, ``ff_hot_passive``).

   .. list-table::
      :header-rows: 1

      * - Bench
        - ss_cold, high supply
        - ff_hot, low supply
        - ss_cold_passive
        - ff_hot_passive
      * - phase_gen: gap, late delay (ns)
        - 2.90, 3.00
        - 4.35, 4.91
        - 4.03, 3.99
        - 3.48, 4.02
      * - s5_drive: close, open (ns), Vgs (V)
        - 5.2, 1.8, -2.37
        - 7.7, 1.7, -2.03
        - 6.9, 2.4, -2.03
        - 6.3, 1.5, -2.37
      * - float_s6 and float_s9 at ss_cold, high supply
        - S6 closes in 1.30 ns (step-up), Vgs -2.920 V; S9's gate -3.196 V;
          largest pair 3.292 V
        - not run
        - not run
        - not run

   Every gap stays within 2 to 6 ns. The other block benches have not been
   run at the crossings yet (pending item crossings).

Drawn core trial
   hamcap/layout.py draws cells/core_trial.sp from its netlist with the
   kit's PCells: S8 with its VBST shifter, S7 kicked in its own well, S5 with
   its static driver in an isolated p-well, a 400 um charge-loop pmos, a
   common-centroid coupling pair, an isolated nmos, and S3 on its floating
   driver refreshed from VNEG. ``signoff run signoff/core.toml`` is DRC
   clean, matches in LVS (112 devices) and extracts with capacitance. The
   on-resistance rows through the extracted trial, in ohm at tt / ss_cold /
   ss_hot / ff_hot: S8 23.8 / 21.9 / 37.3 / 25.0, S7 21.8 / 23.6 / 31.1 /
   20.2, S5 22.3 / 24.9 / 32.4 / 20.0, S2 18.5 / 20.1 / 26.9 / 17.4, and S3
   with its driver at most 28.9 (ss_hot), at least 18.9 (ff_hot). The trial
   was 34455 um2 when first drawn. A planted layout fault (S3's gate bar drawn off the
   driver's gate track) is caught by LVS.

   The isolated p-well on F first measured 24 by 14 um and could not hold
   the latch's 0.3/40 um leak, so it is now 46 by 16 um in the cell itself.
   DRC found MIM.g (one MIM plate may have 5625 um2), so the 10 pF bootstrap
   capacitor is drawn in two plates, with lengths on an even number of grid
   steps for TV1.a. LVS found the late tie's delay chain open between its
   inverters, because the drawing keyed the chain's risers by net, and the
   refresh switch's source off VNEG, because its label sat beside the tie.
   Both are mended. With an isolbox in the compared schematic the LVS stops
   and the extraction refuses, so the isolboxes are checked by the
   generator (size, bulk net, wired ring) and left out of the compared
   schematic, and their junctions are missing from the extracted netlist
   unless a bench puts them back.


Whole drawn core
   hamcap/layout.py draws cells/core.sp whole (484 devices) from its
   netlist. Devices are grouped by the well they stand in (substrate, each
   isolated p-well, each n-well), and each group is drawn as one row with its
   tie along the bottom. The blocks sit in five bands: S8, S7 and S1 on a1;
   S2 and S6; S3 and S4; S5, S9 and the clamp; and the shifters into VNDD,
   VNEG and VG9, whose 30 um pmos fingers would otherwise lengthen every
   riser. Each band has one channel of Metal3 tracks with Metal4 risers above
   its devices and its capacitors above the channel, and nets shared between
   bands run on a column of Metal4 wires left of the bands.
   ``signoff run signoff/core.toml`` is DRC clean, matched in LVS and
   extracted with capacitance; S1 closed from CHG through the extracted core
   measured 22.54 / 25.06 / 32.49 / 20.38 ohm at tt / ss_cold / ss_hot /
   ff_hot (row s1_ron). The core was 922 by 414 um (382159 um2) when first
   drawn; MOS devices covered 13456 um2 and MIM plates 57935 um2 of it. Flatter capacitor plates
   and other band splits gave 360k to 469k um2 and were not kept.

   The first DRC found 12 hits of LU.a (p+ more than 20 um from its tie) at
   the 30 um single-finger pmos of the shifters, whose wells had a tie along
   the bottom only. A well whose row rises more than 18 um above its tie now
   gets a second tie along its top.

   Folding the single 3027 um row into bands first failed LVS (252 nets in
   the layout against 217). The stub from each band's track to the left
   column ended at the column, and the track started at its first riser, so
   every shared net was split into one piece per band. The stub now runs on
   to the net's last pin in the band.

   S1 did not close on the extracted core (Vgs 0 V at tt) although it closed
   on the schematic. Its latch nodes carried 168 fF (IN) and 143 fF (INB) of
   wiring against the 90 fF coupling capacitors, and the kicks 90 to 120 fF.
   Facing the latch devices across the two wells, placing the coupling pair
   over the latch and putting the latch nodes on tracks of their own just
   over it brought IN to 28.5 fF and INB to 22.5 fF, but the latch still
   returned. Slow kicks decided it: with 54 fF on kick_b it fell over 1.2 ns
   and led kick by about 1 ns, and the latch recovered between them. With
   the kick drivers moved between the switch's well and the latch, kick
   carries 23 fF and kick_b 26 fF, and S1 closes. The bench lets LATE come
   back 5 ns after CHG, as in the pump; without it the closing gate charge
   lifted the floating well and F together by 0.3 V and S1 closed on
   -1.73 V (39.4 ohm, schematic, tt) against -2.16 V (22.53 ohm).

   The generator draws an isolated well larger than its cell where its
   devices do not fit, and records and prints it. float_driver_hv's XISL
   (10 by 8 um) cannot hold the latch's 0.3 by 40 um leak and is drawn
   10.8 by 49.2 um; switch_float_iso's XIT (14 by 10 um) cannot hold its two
   20 um ties and is drawn 17.3 by 14.8 um. The others grow by the one-row
   placement and margins (float_driver XISO 53.1 by 16.3 against 46 by 16,
   the shifters' XISO 27 by 10.3 against 12 by 10). The extraction carries
   no isolated wells, so these sizes change no simulated figure.

Wells below ground
   The n-wells of S3, S4, S6 and S9 dipped below ground in every period,
   although the specification says that they never do. Lowest well level
   over a settled pattern, ``make block-float_s3``, ``block-float_s6`` and
   ``block-float_s9`` (tt / ss_cold / ss_hot / ff_hot): S3 -125 / -118 /
   -106 / -126 mV, S6 -150 / -181 / -119 / -117 mV, S9 -118 / -102 / -91 /
   -129 mV. In the pump (tt, VIN 0.95 V, 0.4 to 1.2 us, ``make run-pump``
   with ``stop_time=1.2u``) S3 and S4 reached -100 mV, S6 -149 mV and S9
   -145 mV. The benches had computed the lowest level all along but folded
   it into the well's distance below its terminal, and no row held it.

   A tie to ground can only hold a well a drop below ground while something
   pulls charge out of it. The opening gate takes 1.6 pC (S3, S4), 2.6 pC
   (S6) or 1.2 pC (S9) from the well within one or two nanoseconds, a drain
   that falls into the inverse pulls through its junction, and a refresh
   pulls through the bootstrap capacitor. Through 50 to 100 ohm of tie that
   is tens of millivolts for each milliamp, so wider ties alone cannot reach
   the millivolt that the new rows allow (s3_well_floor, s6_well_floor,
   s9_well_floor on the driver benches, pump_s3_well_floor to
   pump_s9_well_floor on the pump deck). The charge has to come from above
   ground.

   The fix is a follower from VIN into the well, an nmos with its gate at
   VDD (floor_gate). It sources current whenever the well is below VDD less
   a threshold, about 0.3 to 0.7 V over the corners, and never sinks. With the
   well at 2 VIN in step-up its gate sits at most 0.37 V above VIN, below
   threshold, so it cannot discharge the stack into VIN (7 nA at ff_hot,
   VIN 0.95 V, VDD 1.32 V, DC). It must be off wherever a tie to ground
   holds the well, or VIN shorts through both, and wherever a refresh is
   running, or the bootstrap capacitor is charged past VB.

   S3 and S4, lowest well level (mV, float_s3, tt / ss_cold / ss_hot /
   ff_hot) and charge from VIN through the follower per 200 ns:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Lowest well level
        - Follower charge
      * - 1. 40 um follower, gate from an inverter on the late phase, inverse
          and opening ties removed
        - -23 / -182 / -66 / -25
        - the follower's gate rose over 2.5 ns at ss_cold and missed the
          opening; in the inverse the selector's ground device fought it,
          19 pC at tt
      * - 2. 80 um, gate NOR(LATE, INVL) with 24 um pmos, 20 um late tie
        - -22 / -20 / -22 / -24
        - 5 to 16 pC; with a 60 um tie -8 mV everywhere but 12 to 47 pC,
          the follower fighting the tie while it lets go; with the gate on
          the tie's own enable the follower came too late (-0.56 to -0.73 V)
      * - 3. (kept) 80 um, gate NOR(CHG, INVL), 30 um late tie letting go
          faster
        - -15.3 / -13.5 / -15.4 / -16.7
        - 4.0 to 10.9 pC

   The remaining dip is the refresh pulling on the well through the late
   tie, which must hold the well exactly at ground for the refresh (row
   s3_well_tie). The closed gate, VB and stress rows hold: VB less the closed
   Vgs after step-up 11.7 / 5.3 / 31.8 / 19.0 mV, well at the end of the
   late tie -1.0 / -0.5 / -2.7 / -1.6 mV. At power-up, before the first
   refresh, the follower lifts the well and the empty bootstrap capacitor
   together, which puts 3.275 V across the refresh switch at ff_hot, the
   largest pair in the cell.

   S6 (float_s6, mV, tt / ss_cold / ss_hot / ff_hot):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Lowest well level
        - Other effects
      * - 1. opening tie doubled (200 um pmos, 320 um nmos)
        - -84 / -103 / -68 / -65
        - closed Vgs in step-up fell from -2.881 to -2.837 V (tt), more
          charge from VG9
      * - 2. 60 um follower, gate NOT INV, opening tie removed
        - +8 / -143 / -39 / +74
        - OPEN_B, now bare, rose above the well and put 3.31 V on the
          driver; too weak at ss_cold
      * - 3. (kept) 200 um follower, inverse tie 30 um, 50 fF on OPEN_B
        - +2.4 / -23.3 / +16.9 / +35.0
        - closed Vgs in step-up -2.933 / -2.944 / -2.819 / -2.911 V (was
          -2.881 / -2.874 / -2.768 / -2.873), VG9 charge per closing 4.0 pC
          at tt (was 4.6), largest pair 3.288 V

   S6's refresh ends before its opening on the schematic (ref_g9 is back
   at VG9 within a nanosecond of INV falling, before S6's gate starts to
   rise, at tt and ss_cold), so the follower can lift the well there. Its charge is
   no loss, because the VIN tie takes the well to VIN a few nanoseconds
   later. At ss_cold the remaining dip is the refresh in the inverse pulling
   through the inverse tie.

   S9 (float_s9, mV, tt / ss_cold / ss_hot / ff_hot):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Lowest well level
        - Other effects
      * - 1. (kept) inverse tie 40 um, opening tie 150 um
        - -65.7 / -54.8 / -51.6 / -74.1
        - VG9 charge per closing up by about 0.4 pC
      * - 2. inverse tie 80 um, opening tie 300 um
        - -67.7 / -52.6 / -71.5 / -71.6
        - no gain, another 1 pC from VG9
      * - 3. 120 um follower on NOR(INV, late tie enable) in place of the
          opening tie
        - -123 at ss_cold, -39 at ss_hot
        - the solver stopped at the first refresh after power-up at tt and
          ff_hot (447 ns); 3.303 V across the driver at ss_cold

   S9's bootstrap has about 10 mV of stress margin at 3.2 V, so a lift of
   its well while the refresh from VG9 still runs breaks 3.3 V, and the
   well must sit at ground through the inverse for S9's drive. The rows
   stay in signoff/pending with the figures above.

   The pump with these changes, compared with the circuit before them, both
   at tt, VIN 0.95 V, full load, from the deck's starting levels, with the
   bandgap replaced by a 1.040 V source through 1 kohm (scratch runs: with
   the bandgap the new circuit stopped on its npn at 0.52 us, and the old
   one with the source stopped at 0.23 us, so the old circuit ran with gmin
   1e-11). Means over 1.6 to 2.0 us, neither settled:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - VGH, VGL (V)
        - 2.278, -1.563
        - 2.294, -1.556
      * - input power (mW), efficiency
        - 2.192, 27.9 %
        - 2.225, 27.6 %
      * - ripple on VGH, VGL (mV)
        - 232, 103
        - 211, 105
      * - lowest well, S3 / S4 / S6 / S9 (mV, 1.2 to 2.0 us)
        - -98 / -98 / -147 / -117
        - -17 / -17 / -13 / -54

   No listed miss moved by a tenth. The whole core is now 942 by 414 um
   (389935 um2) and the trial 34642 um2, DRC clean and matched in LVS
   (``signoff run signoff/core.toml``). The trial's S3 first failed to draw
   ("the well ties reach into the well"): the 80 um follower did not fit
   left of the late tie, between the switch's well and the tie's delay
   chain, so it now stands right of the late tie.

   In CI's sign-off run of commit 1d3fe5c the pump at ff_hot ran its full
   3.2 us at every supply and settled at VIN 0.95 V (VGH 2.335 V, VGL
   -1.583 V, wells S3 -17.3, S4 -17.0, S6 +6.5, S9 -61.4 mV). The tt runs
   stopped on the bandgap's npn at 0.22 us (nominal) and 0.52 us (VIN
   0.95 V), ss_hot at 1.33 us, the rise runs between 0.13 and 5.42 us,
   and ss_cold failed its first step at 10 ps, as it did before.

   The VIN tie of S6 (XTV) is a pmos in S6's well with its source on VIN,
   so while the well sits near ground in the inverse that source junction
   is forward-biased by VIN. A DC point at tt (40 um, well at 0.05 V, as in
   the inverse of float_s6) gives 0.32 mA from VIN. It is not mended here
   (pending s6_vin_tie_junction).

First cut
---------

The sections below describe the first cut, before the revision.

First cut: changes to the plan
------------------------------

Isolated p-wells and a VNEG rail
   The kit has an isolated p-well (``isolbox``), which the plan did not use.
   The first cut uses it for nmos whose sources sit below ground: the latch
   of the VNEG shifter, the VNEG rail itself, the pull-down of the S9 kick
   driver and the boost switch of S6. VNEG is a cross-coupled inverting
   doubler clocked from VBST and sits near -1.8 V at tt. It exists from the
   first clock periods, before EN, like VBST.

S9 kick
   A capacitive kick cannot move a node by more than the swing of its
   driver, and several kick capacitors on one node only average their
   swings. A VBST kick therefore stops S9's gate near -1.6 V, far from the
   -3.2 V that the plan asks for. The kick driver of S9 is cascoded and
   swings from VBST down to VNEG, about 3.8 V, and a string of three
   diode-connected pmos from ground limits the gate.

S6 in inverse
   The plan's boost capacitor, charged to 2 VIN in step-up, cannot stay on
   S6's gate through the charge phase that follows, because it would hold
   the gate at -VIN while a2 sits at +VIN and close S6 across the charge
   loop. The capacitor's bottom plate is therefore switched: a pmos grounds
   it in step-up, and an isolated nmos joins it to the gate only in inverse.

Hold latches
   The latches that hold S2 to S5, S6 and S9 open are keeper pairs to each
   switch's own well. They have no pull-down at all, so the only state they
   can rest in is open, and they need no DC reset and no connection to VGL.

First cut: design failures
--------------------------

Operating point of the isolated wells
   The first pump run stopped with "timestep too small" at the initial
   point, on a diode of an isolated p-well. Every pump deck now starts from
   all nodes at zero (``uic``) with VIN and VDD ramping in 50 ns, which is
   the power-up that the rise rows describe anyway.

VNEG shifter stuck low
   In the first cut of the VNEG shifter a pmos cascode with a grounded gate
   was meant to keep the latch nodes near ground, but a pmos passes a high
   level in full, and the latch nmos, with 3.2 V of gate drive against the
   pull-ups' 1.2 V, never let go. S9's kick driver was never pulled down and
   VGL stayed at 0 V (first 1 us run). The latch now runs from VDD to VNEG
   with 30 um pull-ups against 0.4/3 um latch devices; a 1/1 um latch still
   failed at ss_cold (output stuck, 108 uA through the latch, ``make
   block-shift_low CORNER=ss_cold``). Each output is taken from the latch
   node whose rising edge gives its falling edge, so the outputs fall in
   1.0 ns and rise in 3.5 ns at tt.

VPOS dead band at the settled VGH
   With the cross-coupled VPOS selector of the plan, VGH stopped at 1.85 V in
   a 2 us run: VGH settles only 0.3 to 0.6 V above VBST, inside the band in
   which neither selector device conducts, VPOS sagged to 1.3 V and S1's gate
   with it. Holding each selector gate a diode below the other input cut the
   shortfall to 0.3 V on a block bench, but then both devices conducted in
   the band and VGH fed about 60 uA into VBST. VPOS is gone: S1's main device
   and S7 take their gates from VGH, and a 100 um S1 device on VBST charges
   C1 while VGH is low.

Start-up at ss_cold (open)
   At ss_cold, VIN 0.95 V, the pump does not start: VGH stops at 0.26 V and
   VGL at -0.45 V after 4 us. The start-up S1 device has only 0.8 V of gate
   over a source at VIN there, but replacing it by a kicked pmos half of S1
   (closed in the late phase like S2) changed nothing (VGH 0.26 V), and it
   also cost 40 mV of VGH at tt, so it was taken out again. The run shows
   S6's gate near 0.1 V through the whole charge phase while its well sits
   at 0.86 V, so S6 conducts across the charge loop and C1 never charges.
   The cause is still being traced; candidates are the boost switch SQ,
   whose off level VNEG is only -1.6 V at ss_cold, and the S6 keeper.

S6 open too late after inverse
   After an inverse transfer S6's gate rose over the whole charge phase
   instead of in a few ns, so S6 conducted across the charge loop and VIN
   drew 2.2 mA (tt, VGH 1.99 V). Two causes: the 4 um keeper could not
   recharge the gate, and the opening kick arrived while SQ still joined
   the gate to the 10 pF boost plate. The keepers are now 20 um, S6 opens
   2 ns after the transfer ends, and SQ lets go 1 ns after it.

Gate lagging a falling well
   When b1 falls by 2 VIN at the start of the charge phase, S3's gate lagged
   about 1.2 V behind its well and the late kick left it at -0.2 V. The
   stronger keeper follows the well down. S3's keeper node is tied to the
   well by 120 fF so that it stays within 3 V of it while the well rises.

Kick before b1 arrives
   With PCL 2 ns after PC, S3 was kicked while b1 was still falling. The late
   chain has ten stages, and PCL trails PC by 3.9 ns at tt and 4.2 ns at
   ss_cold (``make block-phase_gen``).

Second kick for S4 (abandoned)
   Opening S4 for 1.5 ns at the late edge and kicking it again from a well
   at ground, the fix of case 15, left S4 open for most of the charge phase,
   and VGH fell to 0.30 V at tt. The latch did not recover from the short
   pulse. It was taken out, and case 15 stays open.

Runs of the first cut at tt
---------------------------

Each row is one whole-pump run by hand at tt, VIN 1.0 V, full load, 4 us
from zero, schematic, with the change made just before it. They are the
attempts on vgh_min, vgl_max, efficiency and the ripple rows so far.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - VGH (V)
     - VGL (V)
     - Ripple GH / GL (mV)
     - Efficiency (%)
   * - 3
     - offset VPOS selector, S9 kick capacitor 5 pF
     - 2.184
     - -1.219
     - 218 / 147
     - 23.6
   * - 4
     - keepers 20 um with the keeper node tied to the well
     - 1.994
     - -1.159
     - 171 / 90
     - 19.6
   * - 5
     - keeper node free again except in S3
     - 2.234
     - -1.177
     - 242 / 153
     - 31.0
   * - 6
     - VPOS removed, start-up S1 device on VBST, faster keeper kick
     - 2.260
     - -1.188
     - 251 / 160
     - 30.9
   * - 8
     - PCL 3.9 ns after PC, VNEG shifter resized
     - 2.201
     - -1.166
     - 277 / 169
     - 27.5
   * - 11
     - VNEG shifter outputs from the fast latch edges, XPK2 6 um
     - 2.254
     - -1.224
     - 247 / 143
     - 31.3
   * - 12
     - kicked pmos half of S1 in place of the start-up device
     - 2.217
     - -1.192
     - 275 / 178
     - 29.8
   * - 13
     - start-up device back, S1 300 um, S5 350 um with 2 pF
     - 2.266
     - -1.222
     - 244 / 140
     - 31.1

Losses at tt
------------

Run 13 at the end of each charge phase (3.6 to 3.7 us):

.. list-table::
   :header-rows: 1

   * - After
     - C1 (V)
     - C2 (V)
     - Cause
   * - inverse
     - 0.949
     - 0.959
     - S1 and S3 residue, 51 and 41 mV
   * - step-up
     - 0.727
     - 0.839
     - S3 leaves b1 at 0.27 V and S4 leaves b2 at 0.13 V

The step-up that follows a charge after inverse starts from 2.9 V of stack
and settles VGH at 2.27 V against about 2.55 V for an ideal pump; the core
draws 33 uA from VGH for the S1 and S7 drivers and their shifters, which is
about 75 mV of it. The inverse follows the weaker charge after step-up and
starts from only 1.57 V of stack, which is most of the VGL shortfall (VGL
-1.22 V against about -1.77 V). VIN delivers 1.50 mA and VDD 0.30 mA, of
which about 0.3 mA each goes into VBST for the kicks.

Findings runs
-------------

S9 gate level (``make block-s9_gate``, switch_s9 with its well selector,
rails from sources a little below their ideal values):

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - Closed gate (V)
     - Gate to well, worst (V)
   * - tt
     - 1.00
     - -3.11
     - 3.14
   * - ss_cold
     - 0.95
     - -2.72
     - 2.72
   * - ss_cold
     - 1.05
     - -2.90
     - 2.91
   * - ff_hot
     - 0.95
     - -3.28
     - 3.36
   * - ff_hot
     - 1.05
     - -3.45
     - 3.55

At ss_cold the kick is too small to reach the string and at ff_hot the
string lets the gate go past -3.3 V, so the window of 3.15 to 3.25 V is met
at no corner but tt.

Switch sizes
------------

The widths in cells/core.sp, with Ron and gate charge at tt taken from the
per-width figures of doc/sizing.rst at each switch's own closed gate level
(the table's operating points, not the levels the first cut reaches). S1 also
has a 100 um start-up device on VBST. The widths are below the table's
ss_cold targets for S2 to S4 (643 um), because the kick capacitors and the
VBST load grow with them; the charge-phase residue above is the price.

.. list-table::
   :header-rows: 1

   * - Switch
     - Width (um)
     - Ron at tt (ohm)
     - Gate charge at tt (pC)
   * - S1
     - 300
     - 19
     - 0.87
   * - S2
     - 400
     - 33
     - 1.06
   * - S3
     - 400
     - 33
     - 1.06
   * - S4
     - 400
     - 33
     - 1.06
   * - S5
     - 350
     - 38
     - 0.92
   * - S6 step-up
     - 300
     - 44
     - 0.79
   * - S6 inverse
     - 300
     - 73
     - 0.67
   * - S7
     - 160
     - 45
     - 0.83
   * - S8
     - 60
     - 48
     - 0.29
   * - S9
     - 250
     - 212
     - 0.41

Sign-off run of the first cut
-----------------------------

One ``signoff run signoff/hamcap.toml`` on this machine (8 cores, 17 pump
runs of 4 us, one thread each) took 954 s for the pump rows, about 7 minutes
of one core per run. The rows met are function_typical, rise_gh, rise_gl,
ripple_gl, stress, input_power, sequencer_bench and sequencer_reset; the
others are in signoff/pending with their figures.

The whole of ``.ci/run`` in a fresh clone, with an empty HOME, took 1014 s
of wall time and ended in SIGNOFF OPEN.

Note that rise_gh and rise_gl are met at ss_cold and ss_hot only because the
rails settle, within 10 %, on values far below their targets there (VGH
0.27 V and 1.47 V). The stress row is met at every corner (3.24 V worst, at
ff_hot), but it looks only at the nine switches' terminals, not at the
helper devices (review case 12).

All-off and restart
-------------------

``make run-all_off CORNER=tt`` holds TEST high from power-up with EN high
from 0.3 us, runs the pump from 2 us with no load, and puts it back in
all-off at 4.5 us. From power-up VGH stays at 6 mV and VGL at 0.3 mV, so no
switch closes. In all-off, before and after running, VIN draws 26.5 uA and
VDD 200 uA: the clock keeps the phase generator and the VBST and VNEG rails
running, and there is no path from VIN to ground through S4 and S5 (finding
10). VGH holds 2.69 V when all-off begins and 2.72 V 1.5 us later.

``make run-restart CORNER=ss_cold`` (VIN 0.95 V, full load) enables at
0.3 us, drops EN from 3.3 us to 6.3 us and runs to 9.3 us. Before the drop
VGH averages 0.267 V and VGL -0.457 V, the same as the pump run from zero
at ss_cold, because the pump does not start at that corner yet. With EN low
both rails fall to within 2 mV of ground, and after EN returns they come
back to 0.261 V and -0.481 V, so a restart lands where the first start did.
The restart itself stalls nothing more; the open item is the start at
ss_cold.

Simulation time
   The first pump deck, with ``method=gear reltol=1e-4``, took about 6.5
   minutes of CPU per simulated microsecond once the pump was switching
   (2 us run at tt), which would have put a 5 us run near 30 minutes. Almost
   all of it is device evaluation of about 500 PSP instances. Dropping to the
   default reltol with ``trtol=20`` cut a 700 ns window from 87 s to 47 s
   (``rusage all``), and the deck now runs 4 us, about 7 minutes of one core.

Core currents with the wrong sign
   The first figures for the current the core draws from VGL came out near
   -230 uA, because PSP reports a channel current as a magnitude whatever
   the direction. The deck now signs S7's and S9's currents by the voltage
   across them before it subtracts the load current.

S6's gate to well at the fast, cold crossing
--------------------------------------------

Fault. With the well follower, S6 saw 3.345 V from well to gate at the end
of the inverse at ff, -40 C, VIN 1.05 V, VDD 1.32 V with the VG9 source at
-3.25 V (float_s6, bench corner ff_cold in mk/blocks.mk), 3.302 V at ff_hot.
Cause, read from the waveforms: the follower lifts the well by about
0.55 V while S6 is still closed. The closed gate follows F through the
driver's output nmos; it fell 83 mV behind F, and the charge that lifts the
gate comes off the bootstrap capacitor, whose voltage grew by 41 mV
(3.242 to 3.283 V).

Attempts, float_s6 at ff_cold with VG9 at -3.25 V unless named; the S6 well
floor at ss_cold, a listed miss, stood at -23.3 mV:

- S6's floor gate on VIN: 3.293 V, but the ss_cold well fell to -67.5 mV.
- Slower follower gate (floor gate pmos 2 um, or 1 k and 2 k of rppd in the
  follower's gate): 3.304 / 3.315 / 3.303 V, ss_cold well -86 / -35 /
  -52 mV. At ss_cold the opening draws about 3 mA from the well and only the
  early lift (0.26 V) keeps it above ground.
- Follower gated by INV_H or by the driver's transfer command: 3.318 /
  3.285 V, ss_cold well -246 / -338 mV.
- Follower delayed by two inverters until the refresh has let go: 3.348 V,
  no gain, since the lag and not the refresh overlap dominates.
- Output nmos 48 / 72 / 96 um of 0.6 um: 3.307 / 3.290 / 3.280 V, ss_cold
  well -25.4 / -27.4 / -29.2 mV (more gate charge to refresh).
- Bootstrap capacitor 20 pF alone: 3.326 V.

Fix: 20 pF bootstrap and a 48 um output nmos of 0.45 um length (same gate
area as 32 um of 0.6 um). float_s6 at 2.0 us (signoff sim, every corner,
both VG9 levels, and tt and ff_hot at -40 C): 3.048 to 3.278 V, the worst at
ff, -40 C, VG9 -3.25 V. S6 well floor +4.6 / -20.8 / +19.9 / +37.5 mV
(tt / ss_cold / ss_hot / ff_hot), step-up Vgs -2.958 / -2.969 / -2.873 /
-2.953 V. The bench now runs 2.0 us: at 1.2 us the bootstrap voltage was
still rising by 65 mV a pattern at ss_hot, and the bigger capacitor settles
slower, so the 1.2 us step-up figures read up to 0.12 V low. The drawn core
grew to 1105 by 405 um (the third plate of the bigger capacitor); signoff
core.toml passed on it.

Found and not mended: at VG9 -3.25 V S6's driver devices reach 3.30 to
3.32 V and the VG9 refresh shifter 3.31 to 3.35 V (pending
vg9_low_end_stress).

Pump: tt, VIN 0.95 V, full load, bandgap replaced by a 1.040 V source
through 1 k (scratch). With the 1 ns largest step the run before the fix
reached 2.0 us and the one after it stopped at 0.32 us on the VNDD rail's
isolated-well diode; with 0.9 ns both stopped at 0.724 us on that diode,
and with 1.1 ns the one after the fix at 0.17 us. So the fix's effect on
the listed misses is not shown.

CI: .ci/run of commit a070938 on a clean clone passed in 35 minutes, with
14389 s of CPU (pending cpu_budget); float_s6's 16 runs of 2.0 us take
about 1720 s of it.
