// Self-checking testbench of the phase sequencer
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real HalfPeriod = 50.0;
  localparam real Gap = 3.0;
  localparam real LateDelay = 2.0;
  localparam real Settle = 0.001;
  localparam int MinTransfers = 60;

  logic pc = 0, pcl = 0, pt = 0, ptl = 0;
  logic en = 1'bx, test = 0;
  wire chg, late, up, inv, invl, tie6, hold;

  real offsets[5] = '{10.0, 48.0, 51.5, 70.0, 98.5};
  int failures = 0;
  int transfers = 0;
  int held_transfers = 0;

  phase_sequencer dut (
      .pc  (pc),
      .pcl (pcl),
      .pt  (pt),
      .ptl (ptl),
      .en  (en),
      .test(test),
      .chg (chg),
      .late(late),
      .up  (up),
      .inv (inv),
      .invl(invl),
      .tie6(tie6),
      .hold(hold)
  );

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask

  // phase generator model, 10 MHz
  initial
    forever begin
      #(Gap) pc = 1;
      #(LateDelay) pcl = 1;
      #(HalfPeriod - Gap - LateDelay) begin
        pc  = 0;
        pcl = 0;
      end
      #(Gap) pt = 1;
      #(LateDelay) ptl = 1;
      #(HalfPeriod - Gap - LateDelay) begin
        pt  = 0;
        ptl = 0;
      end
    end

  // last input edges
  realtime pc_edge = -1.0, pcl_edge = -1.0, pt_edge = -1.0, ptl_edge = -1.0;
  always @(pc) pc_edge = $realtime;
  always @(pcl) pcl_edge = $realtime;
  always @(pt) pt_edge = $realtime;
  always @(ptl) ptl_edge = $realtime;

  // invariants on a fine grid, off the stimulus times
  initial begin
    #1.05;
    forever begin
      check(!(hold && (chg || late || up || inv || invl || tie6)), "output high while hold is high");
      check(!(up && inv), "up and inv together");
      check(!((chg || late || tie6) && (up || inv || invl)), "charge and transfer together");
      check(!invl || inv, "invl outside the inverse");
      check(!tie6 || chg, "tie6 outside the charge phase");
      #0.1;
    end
  end

  // gated edges follow their phase edge, so no runt pulse or glitch
  always @(chg) begin
    #(Settle);
    if (en) check($realtime - pc_edge <= 2 * Settle, "chg edge without a pc edge");
  end
  always @(late) begin
    #(Settle);
    if (en) check($realtime - pcl_edge <= 2 * Settle, "late edge without a pcl edge");
  end
  always @(up) begin
    #(Settle);
    if (en) check($realtime - pt_edge <= 2 * Settle, "up edge without a pt edge");
  end
  always @(inv) begin
    #(Settle);
    if (en) check($realtime - pt_edge <= 2 * Settle, "inv edge without a pt edge");
  end
  always @(invl) begin
    #(Settle);
    if (en) check($realtime - ptl_edge <= 2 * Settle, "invl edge without a ptl edge");
  end
  always @(tie6) begin
    #(Settle);
    if (en) check($realtime - pc_edge <= 2 * Settle || $realtime - pcl_edge <= 2 * Settle,
                  "tie6 edge without a pc or pcl edge");
  end

  // mode changes only in the gap before a charge phase
  always @(hold) begin
    #(Settle);
    if (en) begin
      check(!pc && !pt, "hold changed during a phase");
      check($realtime - pt_edge <= 2 * Settle, "hold changed away from the end of a transfer");
    end
  end

  // transfers alternate and start with step-up
  logic [1:0] previous = 2'b00;
  always @(posedge pt) begin
    #(Gap);
    if (hold) begin
      check(!up && !inv, "transfer while held");
      previous = 2'b00;
      held_transfers++;
    end else begin
      check(up ^ inv, "not exactly one transfer direction");
      #(LateDelay);
      check(invl === inv, "invl does not follow ptl in the inverse");
      if (previous == 2'b00) check(up, "first transfer after enable is not step-up");
      else check({up, inv} != previous, "transfers do not alternate");
      previous = {up, inv};
      transfers++;
    end
  end

  // two pt falls of synchroniser latency
  int falls_since_release = 0, falls_since_test = 0;
  always @(posedge en or negedge test) falls_since_release = 0;
  always @(posedge test) falls_since_test = 0;
  always @(negedge pt) begin
    falls_since_release++;
    falls_since_test++;
  end
  always @(negedge hold) begin
    #(Settle);
    check(falls_since_release == 2, "release latency is not two transfers");
  end
  always @(posedge hold) begin
    #(Settle);
    if (en) check(falls_since_test == 2, "test latency is not two transfers");
  end

  // charge phases pass while running
  always @(posedge pc) begin
    #(Gap);
    check(chg === !hold, "chg does not follow pc");
  end
  always @(posedge pcl) begin
    #(Gap);
    check(late === !hold, "late does not follow pcl");
  end

  // S6's tie: the whole charge phase after an inverse, its late part after a step-up
  logic last_up = 1'b0;
  always @(negedge pt) last_up = up;
  always @(posedge pc) begin
    #(Settle * 10);
    if (!hold) check(tie6 === !last_up, "tie6 wrong at the start of a charge phase");
  end
  always @(posedge pcl) begin
    #(Settle * 10);
    if (!hold) check(tie6 === 1'b1, "tie6 low in the late charge phase");
  end

  // scenario
  initial begin
    // en leaves x at power-up, which resets every flop
    #(0.5) en = 0;
    #(332.8);
    check(hold && !chg && !late && !up && !inv, "outputs not off before enable");

    en = 1;
    #(1800.0);

    // test arrives at a different point of the period each round, and the
    // held and running stretches change length so both directions are cut
    foreach (offsets[round]) begin
      wait (pc);
      #(offsets[round]) test = 1;
      #(350.0);
      check(hold, "test did not hold the pump");
      check(!chg && !late && !up && !inv && !invl && !tie6, "test did not turn every output off");
      #(100.0 * round) test = 0;
      #(100.0 * (4 + round));
    end

    // en drops at a different point of the period each round
    foreach (offsets[round]) begin
      wait (pc);
      #(offsets[round]) en = 0;
      #(0.5);
      check(hold, "en low did not assert hold at once");
      check(!chg && !late && !up && !inv && !invl && !tie6, "en low did not turn every output off at once");
      #(250.0 + 100.0 * round);
      check(hold, "hold released while en is low");
      en = 1;
      #(100.0 * (4 + round));
    end

    check(transfers >= MinTransfers, $sformatf("only %0d transfers seen", transfers));
    check(held_transfers >= 10, $sformatf("only %0d held transfers seen", held_transfers));
    $display("transfers = %0d", transfers);
    $display("failures = %0d", failures);
    if (failures != 0 && $test$plusargs("strict")) $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
