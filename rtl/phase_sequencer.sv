// Gates the pump phases from the phase generator. Each transfer phase goes to
// the step-up switches or the inverse switches in turn, starting with step-up.
// Every flop is clocked by the fall of pt, so enable, test and direction only
// change in the gap before the next charge phase and no gated output can glitch.
// en low clears every flop at once, with no clock needed, and holds the pump off.
// tie6 ties S6's well to VIN for the whole charge phase after an inverse, and
// only for its late part after a step-up, once a2 has come down.
module phase_sequencer (
    input  logic pc,
    input  logic pcl,
    input  logic pt,
    input  logic ptl,
    input  logic en,
    input  logic test,
    output logic chg,
    output logic late,
    output logic up,
    output logic inv,
    output logic invl,
    output logic tie6,
    output logic hold
);

  logic en_meta, en_sync;
  logic test_meta, test_sync;
  logic dir;
  logic run, select_up, select_inv;

  // enable synchroniser
  always_ff @(negedge pt or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // test synchroniser, resets to all off
  always_ff @(negedge pt or negedge en)
    if (!en) begin
      test_meta <= 1'b1;
      test_sync <= 1'b1;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
    end

  assign run = en_sync & ~test_sync;

  // transfer direction, 1 = step-up next
  always_ff @(negedge pt or negedge en)
    if (!en) dir <= 1'b1;
    else dir <= run ? ~dir : 1'b1;

  assign select_up  = run & dir;
  assign select_inv = run & ~dir;

  // phase gating
  phase_gate gate_chg (
      .phase (pc),
      .select(run),
      .gated (chg)
  );
  phase_gate gate_late (
      .phase (pcl),
      .select(run),
      .gated (late)
  );
  phase_gate gate_up (
      .phase (pt),
      .select(select_up),
      .gated (up)
  );
  phase_gate gate_inv (
      .phase (pt),
      .select(select_inv),
      .gated (inv)
  );
  phase_gate gate_invl (
      .phase (ptl),
      .select(select_inv),
      .gated (invl)
  );

  // dir is 1 during a charge phase that follows an inverse
  assign tie6 = dir ? chg : late;

  assign hold = ~run;

endmodule

// Kept as its own module through synthesis so that every phase passes exactly
// one AND2 cell of the same type and the phases see equal delay.
module phase_gate (
    input  logic phase,
    input  logic select,
    output logic gated
);

  assign gated = phase & select;

endmodule
