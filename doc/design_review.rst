Design review
=============

Reviews of the plan, made by reading and hand calculation against the
requirements, raised the cases below: findings 1 to 11 before the first cut,
cases 12 to 16 while it was being built, 17 to 23 from the first cut's runs
and 24 to 29 on the revised gate drive. The fixes are those of the present
design. Each row below gives the failing
case in short, how bad it is, what the design does about it, and the run or
test that covers it. Results of the long runs are kept in the design notes.

Severity is *breaks* (a row of the specification fails), *erodes* (margin
goes, no row fails on its own) or *stalls* (the pump can stop working).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - S9 at ss_cold, VIN 0.95 V, full load: body effect puts its |Vt| near
       1.25 V, so a gate at -3 VIN gives no overdrive and VGL settles near
       -1.4 V.
     - breaks vgl_max
     - S9's floating supply is 3.2 V from VG9, a rail regulated against a
       bandgap, and its refresh stays on through the inverse, so the closed
       gate follows VG9 (cells/switch_s9.sp, cells/gate_rail.sp).
     - S9 floating-driver bench (row s9_gate_inverse) at every corner; VG9
       bench (rows vg9_error, vg9_error_mismatch); vgl_max and stress rows
   * - 2
     - S1 with a VIN + VDD gate at ss_cold: the source sits at VIN over the
       substrate and keeps 0.04 to 0.13 V of overdrive, so C1 keeps a deficit
       and VGH falls to 2.09 to 2.23 V.
     - breaks vgh_min
     - S1 is a pmos on a floating supply of VIN + VDD from VNDD, with its well
       tied to VIN on the late phase.
     - S1 floating-driver bench (closed Vgs after both transfers) at every
       corner; vgh_min
   * - 3
     - S2 and S3 after step-up: the charge phase starts with a2 and b1 at
       2 VIN, and a kick from there cannot reach below ground.
     - breaks vgl_max at ss
     - S2 and S3 are on floating drivers, so their gates follow their wells
       wherever b1 and a2 start. Their wells are tied on the late charge phase
       and their supplies refreshed after it.
     - floating-driver benches, closed Vgs after step-up (row s3_vgs_short);
       vgl_max at ss_cold
   * - 4
     - Gate charge of S2 to S5 taken from VGL: 45 to 90 uA, half the load.
     - breaks vgl_max, ripple_gl
     - Gate charge comes from VNDD, VNEG, VG9 and VBST. Nothing in the core
       draws from VGL but S9's own path and the VGL clamp.
     - pump bench figure core_gl_ua; vgl_max, ripple_gl
   * - 5
     - VGH allowance: residue, bottom plate, junctions and VPOS drive add up
       to more than planned and leave about 10 mV at ss_cold.
     - erodes the main figure
     - Allowance itemised at 90 mV, S8 on VBST, the drive charge kept off VGH.
     - vgh_min at every corner; loss items in the design notes
   * - 6
     - VGL allowance: residue, S9 and junctions pass the 149 mV of headroom.
     - breaks vgl_max
     - Charge loop at 25 ohm per switch, drive charge off VGL.
     - vgl_max at every corner
   * - 7
     - Start from zero at ss_cold: with VGL at 0 the kicks from VGL stall the
       pump, and an ideal load left on during all-off pushes VGL to +0.6 V.
     - stalls every row
     - Every drive comes from rails that run from the clock before enable. The
       bench loads have a 0.3 V knee and are on before enable, and a clamp
       keeps VGL from rising a diode above ground.
     - rise_gh and rise_gl at every corner; restart run at ss_cold
   * - 8
     - VPOS selector dead band: with VGH within a threshold of VBST neither
       selector device conducts.
     - stalls start-up
     - The selector is gone. Every drive runs from VBST, VNDD, VNEG or VG9,
       which exist from the first clock periods, before EN, and nothing in the
       core runs from VGH.
     - rise rows at every corner; row core_gh
   * - 9
     - S6 in inverse with its gate at -3 VIN while a2 is still at +VIN: 4.2 V
       across the oxide for up to 20 ns.
     - breaks stress
     - S6 sits on a 3.2 V floating supply from VG9, so its gate stays 3.2 V
       below its own well, wherever a2 and b1 go.
     - S6 floating-driver bench; row stress_all_devices at every corner
   * - 10
     - Capacitive shifters carry only edges: with EN low the hold latches
       wake at random and S4 with S5 shorts VIN to ground.
     - breaks all-off
     - Every floating latch has a long-channel leak to its open state and wakes
       open, so with EN low or TEST high every switch rests open.
     - floating-driver benches with the phases held low from power-up; all-off
       runs from power-up and from a running pump, VIN and VDD current
   * - 11
     - CPU time: 25 runs of about 10 us would take 44 to 50 minutes of CI.
     - breaks the CI aim
     - Stress at no load only, a sequencer of 5 flip-flops, the pump deck
       started near its settled state and the largest step a parameter of the
       deck.
     - CPU time of one pump run, one rise run and the whole sign-off in the
       design notes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 12
     - The hold latches of S2 and S3 sit between their wells and VGL and see
       4.2 V in every step-up, and the stress row looks only at the nine
       switches.
     - erodes lifetime
     - Every shifter latch spans VSS to its own rail, and the stress figure
       covers every transistor of the core.
     - rows stress_all_devices and stress_cold_high_supply
   * - 13
     - The kick capacitors of S2 and S3 and the boost capacitor of S6 are
       recharged from the stack as their wells rise in step-up, which the
       VGH budget leaves out.
     - erodes the main figure
     - Kick capacitors are gone from the switch gates. Only the floating
       latches are kicked, through 90 fF, and S7 is kicked from VBST.
     - row core_gh; vgh_min; loss items in the design notes
   * - 14
     - S9's gate must hold 3.15 to 3.25 V below ground at every corner, but a
       diode clamp moves 0.5 V or more from -40 to 85 C, and the stress row
       never runs -40 C with VDD at 1.32 V.
     - breaks stress or vgl_max
     - VG9 replaces the diode string, and a stress row runs at -40 C with VIN
       1.05 V and VDD 1.32 V on the fast devices.
     - VG9 bench at every corner; row stress_cold_high_supply
   * - 15
     - After step-up S4 is kicked from VIN and ends barely on, so C2 keeps
       part of its deficit into the inverse transfer.
     - breaks vgl_max at ss
     - S4 is on a floating driver, so its gate follows its well after step-up.
     - floating-driver benches (S3 and S4 share the cell); vgl_max
   * - 16
     - No run puts the extracted core into the pump deck, so every row passes
       on the schematic while the layout may miss the main figure.
     - breaks the main figure after layout
     - The whole core is drawn, DRC clean and matched in LVS
       (signoff/core.toml). With the extracted core in the pump deck the pump
       does not run, because wiring coupling delays the refresh commands past
       the late phase; not mended yet.
     - signoff/core.toml; pending item core_extracted

Review of the first cut
-----------------------

The first cut pumped at tt only. Its netlists, notes and the waveforms of
one CI run were read and the rails compared with an ideal-switch model of
the same topology, which gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 17
     - The rails still moved at the end of the 4 us pump run (VGH 2.131 V
       over 2 to 3 us and 2.266 V over 3 to 4 us at tt), so the settled
       figures and rise times came from a window that was still rising.
     - breaks the evidence of every pump row
     - hamcap/measure.py compares the means of the last two whole
       0.4 us windows and refuses any settled figure whose rail moved by
       more than 2 mV between them. benches/pump.sp starts from the ideal
       pump's levels and benches/rise.sp from zero, each long enough to
       settle.
     - tests/test_measure.py (an unsettled ideal-RC rail fails, a settled
       one gives its known mean and rise time); every pump and rise row
   * - 18
     - The core drew 32 to 88 uA from VGH for S1's and S7's VGH-domain
       drivers, worth about 85 mV of VGH.
     - breaks vgh_min
     - S1 is a pmos on a floating supply from VNDD and S7 is kicked from
       VBST. Only S7's channel and its well selector touch VGH.
     - row core_gh (pump.core_gh_ua at most 2 uA) at every corner
   * - 19
     - Kicked gates stayed where the well was when the kick arrived. After
       step-up b1 fell by 2 VIN under a closed S3, and C1 ended the charge
       0.27 V short.
     - breaks vgh_min and vgl_max
     - Floating drivers (cells/float_driver.sp): the closed gate is a
       bootstrap node below the switch's own well, refreshed from a static
       rail only while the well is low, so the gate follows the well.
     - floating-driver benches (closed Vgs at the end of each charge after
       both transfers) at tt, ss_cold and ff_hot
   * - 20
     - S9's gate from a diode string spanned -2.72 V to -3.45 V over the
       corners.
     - breaks vgl_max or stress
     - VG9, regulated at -3.20 V against a bandgap, feeds S9's floating
       supply.
     - VG9 bench at every corner and over mismatch; bandgap start-up bench
   * - 21
     - At ss_cold the pump did not start: S1's start-up nmos had no
       overdrive and S6's open gate trailed a2 after every inverse, so S6
       conducted across the charge loop.
     - stalls every row at the slow corners
     - S1 as a pmos with VB = VIN + VDD from rails that exist before EN. S6's
       well is tied to VIN early in a charge phase that follows an inverse.
     - function_corners and the rise rows at every corner; restart run at
       ss_cold
   * - 22
     - About 0.6 mW went into VBST to swing kick capacitors two to three
       times the gates they drove, for 31 % efficiency at tt.
     - breaks efficiency
     - Only the floating inverter's small input is kicked. Each gate takes
       Cg VB from its rail.
     - efficiency rows; drive power by rail in the design notes
   * - 23
     - The 0.1 ns print step was also ngspice's largest step, and one 4 us
       pump run cost about 7 minutes of one core.
     - breaks landing
     - The largest step is a parameter of the deck (1 ns), and a run at half
       of it shows how far the figures move.
     - CPU time of one pump run, one rise run and the whole sign-off, and
       the half-step run, in the design notes

Review of the revised gate drive
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 24
     - A cross-coupled selector stops pulling a falling well once its inputs
       are within a threshold, so after step-up the wells of S1 to S4 could
       rest about 0.75 V above their sources and lose most of their drive.
     - breaks vgl_max at ss_cold
     - Each floating-driven switch has a well tie, closed on the late charge
       phase to the terminal that is then highest, and its floating supply
       is refreshed after the tie.
     - floating-driver benches: the well's distance from its tie terminal
       and the closed Vgs after step-up
   * - 25
     - A three-input selector with both signal inputs negative turns on the
       devices whose source is the grounded input, and about 35 uA flows
       from ground into VGL in every inverse.
     - breaks vgl_max
     - S9's well is max(b2, 0). S6's well is max(a2, b1) followed by
       max(that, 0), two two-input selectors in cascade.
     - pump.core_gl_ua at every corner; vgl_max
   * - 26
     - S9's closing shares its gate charge with a bootstrap capacitor of ten
       gate capacitances and lifts the gate by about 0.29 V, to where S9 has
       no overdrive.
     - breaks vgl_max
     - S9's refresh switch stays on through the inverse, VG9 holds -3.20 V
       within 50 mV with at least 25 pF of reservoir, and S9 is 270 um.
     - S9 floating-driver bench at ss_cold (gate through the inverse); VG9
       bench at every corner and over mismatch
   * - 27
     - Shifters between VDD and VNEG see 3.69 V and into VG9 4.6 V, and no
       locked row looks beyond the nine switches.
     - overstresses the oxide
     - Shifters into the negative rails are cascoded, each latch spanning VSS
       to its own rail, and the ones into VG9 start from the VNEG domain.
     - rows stress_all_devices (every core transistor at VIN 1.05 V) at every
       corner and stress_cold_high_supply (-40 C, VDD 1.32 V)
   * - 28
     - The VGH allowance left out about 2.8 pC a refresh that the stack lifts
       in step-up and returns to VIN, worth about 36 mV of VGH.
     - breaks vgh_min
     - Every stack switch at 25 ohm, each floating supply's capacitance to
       ground held to 0.1 pF, S6 fed from VG9, the core's draw from VGH held
       to 2 uA.
     - vgh_min at every corner on the schematic and on the extracted core;
       loss items in the design notes
   * - 29
     - Opening gates and falling drains pull the wells of S3, S4, S6 and S9
       0.1 to 0.2 V below ground.
     - breaks the well rule
     - VIN followers for S3, S4 and S6, wider ties for S9
     - well floor rows, driver benches and pump
   * - 30
     - The well follower lifted S6's well while S6 was closed: 3.345 V gate
       to well at ff, -40 C, VG9 -3.25 V.
     - overstresses the oxide
     - 20 pF bootstrap, 48 um output nmos of 0.45 um
     - s6_terminal_stress, s6_terminal_stress_cold
