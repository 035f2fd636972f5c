// ----------------------------------------------------------------------------
// klovan_bist_reset_tb.sv: reset test of the self-test sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module klovan_bist_reset_tb;
  parameter real CLOCK_NS = 667.0;

  logic clk = 1'b0, rst_n = 1'b1, bist_start = 1'b0;
  logic pd_in = 1'b0, sel_in = 1'b1;
  logic win_a_hi = 1'b0, win_a_lo = 1'b0, win_b_hi = 1'b1, win_b_lo = 1'b0;
  logic pd, sel, bist_busy, bist_done, bist_pass_a, bist_pass_b;
  integer failures = 0, checks = 0;

  always #(CLOCK_NS / 2.0) clk = !clk;

  klovan_bist dut (
    .clk(clk), .rst_n(rst_n), .bist_start(bist_start), .pd_in(pd_in), .sel_in(sel_in),
    .win_a_hi(win_a_hi), .win_a_lo(win_a_lo), .win_b_hi(win_b_hi), .win_b_lo(win_b_lo),
    .pd(pd), .sel(sel), .bist_busy(bist_busy), .bist_done(bist_done),
    .bist_pass_a(bist_pass_a), .bist_pass_b(bist_pass_b));

  // every output known and at its idle level: pd and sel follow the chip
  task automatic check(input string when);
    logic [5:0] seen, want;
    seen = {pd, sel, bist_busy, bist_done, bist_pass_a, bist_pass_b};
    want = {pd_in, sel_in, 4'b0000};
    checks = checks + 1;
    if ($isunknown(seen) || seen !== want) begin
      failures = failures + 1;
      $display("reset failure %s: pd sel busy done pass_a pass_b = %b, expected %b", when, seen,
               want);
    end
  endtask

  initial begin
    // asynchronous assertion, before any clock edge
    #(CLOCK_NS / 4.0);
    rst_n = 1'b0;
    #1;
    check("at assertion, no clock");

    // held through clock edges, both levels of the pass-through pins
    repeat (3) @(negedge clk);
    check("held");
    pd_in  = 1'b1;
    sel_in = 1'b0;
    #1;
    check("held, pins changed");

    // released, idle
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    check("released");

    // asserted in the middle of a test
    bist_start = 1'b1;
    repeat (40) @(negedge clk);
    bist_start = 1'b0;
    if (!bist_busy) begin
      failures = failures + 1;
      $display("reset failure: no test running before the second reset");
    end
    #(CLOCK_NS / 4.0);
    rst_n = 1'b0;
    #1;
    check("during a test, no clock");
    repeat (3) @(negedge clk);
    check("during a test, held");
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    check("after a test was reset");

    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $finish;
  end
endmodule
