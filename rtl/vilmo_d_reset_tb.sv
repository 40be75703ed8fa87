// ---------------------------------------------------------------------------
// vilmo_d_reset_tb.sv   controller reset test, unknown outputs
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// The gate-level run uses unit delays, so the code settles some ns after an
// assertion and a pulse narrower than a cell delay is swallowed.
`ifndef SETTLE
`define SETTLE 0.1
`endif
`ifndef PULSE
`define PULSE 0.5
`endif

module vilmo_d_reset_tb;

  logic        clk   = 1'b0;
  logic        rst_n = 1'bx;
  logic        below, far_below, far_above;
  logic        running = 1'b0;
  wire  [63:0] coarse;
  wire  [14:0] fine;

  integer failures = 0;
  integer checks   = 0;
  bit     asserted = 1'b0;

  vilmo_d_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .below     (below),
    .far_below (far_below),
    .far_above (far_above),
    .coarse    (coarse),
    .fine      (fine)
  );

  // -------------------------------------------------------------------------
  // Clock, stopped while running is low
  // -------------------------------------------------------------------------
  always #10 if (running) clk = ~clk;

  // -------------------------------------------------------------------------
  // Unknown bits after the first assertion
  // -------------------------------------------------------------------------
  always @(coarse or fine or clk)
    if (asserted && $isunknown({coarse, fine})) begin
      failures++;
      $display("# unknown output at %0t: %b %b", $time, coarse, fine);
    end

  task automatic expect_zero(input string where);
    checks++;
    if ({coarse, fine} !== '0) begin
      failures++;
      $display("# code not 0 %s at %0t", where, $time);
    end
  endtask

  // Code must stay 0 through the second rising edge after the release.
  task automatic release_and_check(input real offset);
    #(offset);
    rst_n = 1'b1;
    expect_zero("at release");
    @(posedge clk);
    #1 expect_zero("after one edge");
    @(posedge clk);
    #1 expect_zero("after two edges");
  endtask

  task automatic assert_now();
    rst_n    = 1'b0;
    #(`SETTLE);
    asserted = 1'b1;
    expect_zero("at assertion");
  endtask

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------
  initial begin
    below     = 1'bx;
    far_below = 1'bx;
    far_above = 1'bx;

    // unknown inputs and reset before the clock starts
    #7 assert_now();
    #5 running = 1'b1;
    #43;
    below     = 1'b1;
    far_below = 1'b1;
    far_above = 1'b0;
    release_and_check(3.0);
    repeat (30) @(posedge clk);

    // assertion between edges, release 0.2 ns after an edge
    #4.3 assert_now();
    @(posedge clk);
    release_and_check(0.2);
    repeat (12) @(posedge clk);

    // release 0.2 ns before an edge
    #3 assert_now();
    @(negedge clk);
    release_and_check(9.8);
    repeat (12) @(posedge clk);

    // short pulse between edges
    #6 rst_n = 1'b0;
    #(`PULSE);
    rst_n = 1'b1;
    #(`SETTLE) expect_zero("after a short pulse");
    @(posedge clk);
    #1 expect_zero("after one edge");
    @(posedge clk);
    #1 expect_zero("after two edges");
    repeat (8) @(posedge clk);

    // assertion and release while the clock is stopped
    running = 1'b0;
    #25 assert_now();
    #40 rst_n = 1'b1;
    #30 expect_zero("with the clock stopped");
    running = 1'b1;
    @(posedge clk);
    #1 expect_zero("after one edge of a restarted clock");
    @(posedge clk);
    #1 expect_zero("after two edges of a restarted clock");
    repeat (8) @(posedge clk);

    // clock stopped with a live code holds it
    running = 1'b0;
    begin
      logic [78:0] held;
      held = {coarse, fine};
      #500;
      checks++;
      if ({coarse, fine} !== held) begin
        failures++;
        $display("# code moved while the clock was stopped");
      end
    end
    running = 1'b1;

    // unknown inputs while in reset
    below     = 1'bx;
    far_below = 1'bx;
    far_above = 1'bx;
    assert_now();
    repeat (5) @(posedge clk);
    expect_zero("with unknown inputs in reset");
    below     = 1'b0;
    far_below = 1'b0;
    far_above = 1'b1;
    release_and_check(5.0);
    repeat (10) @(posedge clk);

    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "%0d reset checks failed", failures);
    $finish;
  end

endmodule
