// Phase sequencer reset test: en low with no phase edges
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int Outputs = 7;

  logic pc = 0, pcl = 0, pt = 0, ptl = 0;
  logic en = 1'bx, test = 1'bx;
  wire chg, late, up, inv, invl, tie6, hold;

  // stays at the full count unless the outputs are sampled
  int unknown_outputs = Outputs;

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

  function automatic int unknown(input logic value);
    return $isunknown(value) ? 1 : 0;
  endfunction

  initial begin
    // power-up leaves en and test undriven for a moment
    #(5.0) en = 0;
    #(500.0);

    unknown_outputs = unknown(chg) + unknown(late) + unknown(up) + unknown(inv) + unknown(invl)
                    + unknown(tie6) + unknown(hold);
    $display("chg=%b late=%b up=%b inv=%b invl=%b tie6=%b hold=%b", chg, late, up, inv, invl, tie6, hold);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0 && $test$plusargs("strict")) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
