// ----------------------------------------------------------------------------
// klovan_bist_tb.sv: self-test sequencer on two channel models
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "klovan_params.svh"

module klovan_bist_tb;
  parameter real    CLOCK_NS    = 667.0;
  parameter integer RESET_CYCLES = 8;
  parameter integer START_CYCLES = 4;
  parameter integer LIMIT_CYCLES = 2000;   // the whole test takes about 870

  logic clk = 1'b0, rst_n = 1'b0, bist_start = 1'b0;
  logic pd_in = 1'b1, sel_in = 1'b0;
  logic pd, sel, bist_busy, bist_done, bist_pass_a, bist_pass_b;
  logic on, en_a, en_b;
  logic win_a_hi, win_a_lo, win_b_hi, win_b_lo;
  real  out_a, out_b, zero = 0.0;
  real  rail_a, ctrl_a, cz_a, pump_a, ripple_a;
  real  rail_b, ctrl_b, cz_b, pump_b, ripple_b;

  integer cycle = 0, a_cycles = 0, b_cycles = 0, pd_rises = 0, pd_falls = 0, late_a_cycles = 0;
  logic   pd_last = 1'b1, b_seen = 1'b0;

  always #(CLOCK_NS / 2.0) clk = !clk;

  // clock generator's decode: on = !pd, one enable from sel
  assign on   = !pd;
  assign en_a = !pd && !sel;
  assign en_b = !pd &&  sel;

  klovan_bist dut (
    .clk(clk), .rst_n(rst_n), .bist_start(bist_start), .pd_in(pd_in), .sel_in(sel_in),
    .win_a_hi(win_a_hi), .win_a_lo(win_a_lo), .win_b_hi(win_b_hi), .win_b_lo(win_b_lo),
    .pd(pd), .sel(sel), .bist_busy(bist_busy), .bist_done(bist_done),
    .bist_pass_a(bist_pass_a), .bist_pass_b(bist_pass_b));

  // cross-coupled clamps: each output gates the other channel's clamp
  klovan_channel #(`KLOVAN_PARAMS_A) channel_a (
    .en(en_a), .on(on), .other(out_b), .i_extra(zero), .out(out_a), .hi(win_a_hi),
    .lo(win_a_lo), .rail(rail_a), .ctrl(ctrl_a), .cz(cz_a), .i_pump(pump_a),
    .ripple(ripple_a));

  klovan_channel #(`KLOVAN_PARAMS_B) channel_b (
    .en(en_b), .on(on), .other(out_a), .i_extra(zero), .out(out_b), .hi(win_b_hi),
    .lo(win_b_lo), .rail(rail_b), .ctrl(ctrl_b), .cz(cz_b), .i_pump(pump_b),
    .ripple(ripple_b));

  // phases seen on the macro's pins
  always @(posedge clk) begin
    cycle = cycle + 1;
    if (!pd && !sel) begin
      a_cycles = a_cycles + 1;
      if (b_seen) late_a_cycles = late_a_cycles + 1;
    end
    if (!pd && sel) begin
      b_cycles = b_cycles + 1;
      b_seen   = 1'b1;
    end
    if (pd && !pd_last) pd_rises = pd_rises + 1;
    if (!pd && pd_last) pd_falls = pd_falls + 1;
    pd_last = pd;
  end

  // levels and flags at the end of each phase
  always @(posedge sel or posedge pd)
    if (bist_busy)
      $display("phase_end %0d sel %0d out_a %.4f out_b %.4f flags %0d%0d%0d%0d", cycle, sel,
               out_a, out_b, win_a_hi, win_a_lo, win_b_hi, win_b_lo);

  // tester: reset, one start request, then wait for done
  initial begin
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk);
    bist_start = 1'b1;
    repeat (START_CYCLES) @(negedge clk);
    bist_start = 1'b0;

    while (!bist_done && cycle < LIMIT_CYCLES) @(negedge clk);
    repeat (4) @(negedge clk);

    $display("done = %0d", bist_done);
    $display("pass_a = %0d", bist_pass_a);
    $display("pass_b = %0d", bist_pass_b);
    $display("busy_after = %0d", bist_busy);
    $display("pd_after = %0d", pd);
    $display("a_cycles = %0d", a_cycles);
    $display("b_cycles = %0d", b_cycles);
    $display("pd_rises = %0d", pd_rises);
    $display("pd_falls = %0d", pd_falls);
    $display("late_a_cycles = %0d", late_a_cycles);
    $display("done_cycle = %0d", cycle);
    $display("out_a_end_mv = %.3f", out_a * 1e3);
    $display("out_b_end_mv = %.3f", out_b * 1e3);
    $finish;
  end
endmodule
