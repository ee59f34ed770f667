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
