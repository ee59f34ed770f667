Design notes
============

These notes keep what went wrong on the way to the first cut, why, and what
was changed. Each figure names the run that made it. Unless a note says
otherwise, runs are the whole pump (benches/pump.sp) on the schematic at tt,
VIN 1.0 V, VDD 1.2 V and full load, run by hand with ngspice 45 and one
thread.

Changes to the plan
-------------------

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

Design failures
---------------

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
   the band and VGH fed about 60 uA into VBST. VPOS is gone: S1's nmos half
   and S7 take their gates from VGH, and a kicked pmos half of S1 charges C1
   while VGH is low.

Start-up at ss_cold
   A 100 um nmos with its gate on VBST was first used as the start-up half
   of S1. At ss_cold, VIN 0.95 V, it had 0.8 V of gate over a source at VIN
   and stayed off, and VGH stopped at 0.26 V. It was replaced by the kicked
   pmos half, closed in the late phase like S2.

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
