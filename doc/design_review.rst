Design review
=============

Two reviews of the plan, made by reading and hand calculation against the
requirements, raised the cases below: findings 1 to 11 before the first cut
and cases 12 to 16 while it was being built. Each row below gives the failing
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
     - The closed gate is set by a diode string to ground at about -3.2 V. A
       kick of -3VIN is not enough and a VBST kick alone reaches only -2 V, so
       the kick comes from a cascoded driver that swings from VBST to a new
       VNEG rail, about 4 V (cells/switch_s9.sp, cells/neg_rail.sp).
     - S9 gate-level runs at ss_cold and ff_hot, VIN 0.95 and 1.05 V; vgl_max
       and stress rows
   * - 2
     - S1 with a VIN + VDD gate at ss_cold: the source sits at VIN over the
       substrate and keeps 0.04 to 0.13 V of overdrive, so C1 keeps a deficit
       and VGH falls to 2.09 to 2.23 V.
     - breaks vgh_min
     - S1's main device takes its closed gate from VGH. A 100 um device on
       VBST carries the start-up until VGH is up.
     - switch tables of hamcap/sizing.py; vgh_min
   * - 3
     - S2 and S3 after step-up: the charge phase starts with a2 and b1 at
       2 VIN, and a kick from there cannot reach below ground.
     - breaks vgl_max at ss
     - S2 and S3 close on a late charge phase about 2 ns after S1 and S4.
     - benches/phase_gen.sp (late_delay_ns); vgl_max at ss_cold
   * - 4
     - Gate charge of S2 to S5 taken from VGL: 45 to 90 uA, half the load.
     - breaks vgl_max, ripple_gl
     - S2 to S5 close by kicks from VBST drivers. Nothing in the core draws
       from VGL but S9's own path and the VGL clamp.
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
     - Every kick comes from VBST or VNEG, which run from the clock before
       enable. The bench loads have a 0.3 V knee and are on before enable,
       and a clamp keeps VGL from rising a diode above ground.
     - rise_gh and rise_gl at every corner; restart run at ss_cold
   * - 8
     - VPOS selector dead band: with VGH within a threshold of VBST neither
       selector device conducts.
     - stalls start-up
     - The first cut showed that the band also covers the settled VGH at
       tt (VGH stopped at 1.85 V). The selector is gone: the VGH-domain drivers
       of S1 and S7 run from VGH itself, and S1's start-up device runs from
       VBST, which exists from the first clock periods.
     - pump runs from zero at tt and ss_cold; rise rows
   * - 9
     - S6 in inverse with its gate at -3 VIN while a2 is still at +VIN: 4.2 V
       across the oxide for up to 20 ns.
     - breaks stress
     - A boost capacitor from a2, charged to 2 VIN in step-up, is joined to
       the gate in inverse only, by an isolated nmos, so the gate stays 2 VIN
       below a2 while a2 falls.
     - stress row at every corner over the whole run
   * - 10
     - Capacitive shifters carry only edges: with EN low the hold latches
       wake at random and S4 with S5 shorts VIN to ground.
     - breaks all-off
     - The hold latches are keeper pairs to each switch's own well with no
       pull-down path at all, so their only resting state is open. With EN
       low or TEST high every driver rests at its open level.
     - all-off runs from power-up and from a running pump, VIN and VDD current
   * - 11
     - CPU time: 25 runs of about 10 us would take 44 to 50 minutes of CI.
     - breaks the CI aim
     - Stress at no load only, a 4 us pump deck with ``trtol=20``, a sequencer
       of 5 flip-flops.
     - CI wall time and one pump run's CPU time in the design notes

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
     - The hold latches have no connection to VGL (finding 10), so the case
       does not arise. Their keeper node is tied to the well by a small
       capacitor in S3, whose well rises 2 VIN, to keep it within 3 V of the
       well. A stress figure over every core transistor is not built yet.
     - pending item ``stress_all_devices``
   * - 13
     - The kick capacitors of S2 and S3 and the boost capacitor of S6 are
       recharged from the stack as their wells rise in step-up, which the
       VGH budget leaves out.
     - erodes the main figure
     - Not fixed. The charge is about 2 pF times the well swing for each of
       S2, S3 and S4 and is part of the VGH shortfall at tt. Raising the
       kick drivers with the wells is the planned fix.
     - pending item ``kick_charge_budget``; vgh_min
   * - 14
     - S9's gate must hold 3.15 to 3.25 V below ground at every corner, but a
       diode clamp moves 0.5 V or more from -40 to 85 C, and the stress row
       never runs -40 C with VDD at 1.32 V.
     - breaks stress or vgl_max
     - Confirmed on the S9 gate bench: -2.72 V at ss_cold and VIN 0.95 V, and
       -3.45 V (3.55 V against the well) at ff_hot and VIN 1.05 V. A
       temperature-compensated level and a stress row at -40 C, VIN 1.05 V and
       VDD 1.32 V are still to come.
     - ``make block-s9_gate``; pending items ``s9_gate_reference`` and
       ``stress_cold_high_supply``
   * - 15
     - After step-up S4 is kicked from VIN and ends barely on, so C2 keeps
       part of its deficit into the inverse transfer.
     - breaks vgl_max at ss
     - Confirmed at tt: after step-up S4's gate reaches only about -0.7 V
       against -1.35 V after inverse, and C2 ends the charge phase 0.11 V
       short. The helper switch that grounds b2 first is not built yet.
     - pending item ``s4_after_step_up``; vgl_max
   * - 16
     - No run puts the extracted core into the pump deck, so every row passes
       on the schematic while the layout may miss the main figure.
     - breaks the main figure after layout
     - The core is not drawn yet. A configuration of kind analog whose pump
       runs use the extracted core comes with the layout.
     - pending item ``core_extracted``
