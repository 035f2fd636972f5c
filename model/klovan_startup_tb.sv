// ----------------------------------------------------------------------------
// klovan_startup_tb.sv: start-up of one channel model
// ----------------------------------------------------------------------------

// Both outputs at 0 V, pd released at RELEASE_NS (on and en rise), the idle
// output held at 0 V. Writes the trajectory to +trace=FILE every SAMPLE_NS.

`timescale 1ns / 1ps

`ifndef KLOVAN_PARAMS
`include "klovan_params.svh"
`endif

module klovan_startup_tb;
  parameter real RELEASE_NS = 1000.0;
  parameter real STOP_NS    = 150000.0;
  parameter real SAMPLE_NS  = 20.0;

  logic en = 1'b0, on = 1'b0;
  real  other = 0.0, i_extra = 0.0;
  real  out, rail, ctrl, cz, i_pump, ripple;
  logic hi, lo;
  integer trace;
  string  path;

  klovan_channel #(`KLOVAN_PARAMS) dut (
    .en(en), .on(on), .other(other), .i_extra(i_extra), .out(out), .hi(hi), .lo(lo),
    .rail(rail), .ctrl(ctrl), .cz(cz), .i_pump(i_pump), .ripple(ripple));

  initial begin
    if (!$value$plusargs("trace=%s", path)) path = "model.txt";
    trace = $fopen(path, "w");
    if (trace == 0) begin
      $display("error: cannot open %s", path);
      $finish(1);
    end
    $fdisplay(trace, "time out rail ctrl cz hi lo");
    #(RELEASE_NS) begin on = 1'b1; en = 1'b1; end
  end

  always #(SAMPLE_NS)
    $fdisplay(trace, "%.9e %.9e %.9e %.9e %.9e %0d %0d", $realtime * 1e-9, out, rail, ctrl, cz,
              hi, lo);

  initial begin
    #(STOP_NS);
    $display("ripple_est_mv = %.4f", ripple * 1e3);
    $fclose(trace);
    $finish;
  end
endmodule
