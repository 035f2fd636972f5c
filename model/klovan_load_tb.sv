// ----------------------------------------------------------------------------
// klovan_load_tb.sv: load step on one channel model
// ----------------------------------------------------------------------------

// Start-up from 0 V at 1 us with R_LOAD and +base (A) of load current, then
// +step (A) more in one edge at STEP_NS. Writes the output to +trace=FILE.

`timescale 1ns / 1ps

`ifndef KLOVAN_PARAMS
`include "klovan_params.svh"
`endif

module klovan_load_tb;
  parameter real R_LOAD    = 400e3;
  parameter real STEP_NS   = 400000.0;
  parameter real STOP_NS   = 520000.0;
  parameter real SAMPLE_NS = 50.0;

  logic en = 1'b0, on = 1'b0;
  real  other = 0.0, i_extra = 0.0, base = 0.0, step = 0.0;
  real  out, rail, ctrl, cz, i_pump, ripple;
  logic hi, lo;
  integer trace;
  string  path;

  klovan_channel #(`KLOVAN_PARAMS, .R_L(R_LOAD)) dut (
    .en(en), .on(on), .other(other), .i_extra(i_extra), .out(out), .hi(hi), .lo(lo),
    .rail(rail), .ctrl(ctrl), .cz(cz), .i_pump(i_pump), .ripple(ripple));

  initial begin
    if (!$value$plusargs("trace=%s", path)) path = "load.txt";
    if (!$value$plusargs("base=%f", base)) base = 0.0;
    if (!$value$plusargs("step=%f", step)) step = 0.0;
    trace = $fopen(path, "w");
    if (trace == 0) begin
      $display("error: cannot open %s", path);
      $finish(1);
    end
    $fdisplay(trace, "time out i_load");
    i_extra = base;
    #1000.0 begin on = 1'b1; en = 1'b1; end
    #(STEP_NS - 1000.0) i_extra = base + step;
    #(STOP_NS - STEP_NS);
    $fclose(trace);
    $finish;
  end

  always #(SAMPLE_NS)
    $fdisplay(trace, "%.9e %.9e %.9e", $realtime * 1e-9, out, i_extra - out / R_LOAD);
endmodule
