// ----------------------------------------------------------------------------
// klovan_sweep_tb.sv: window flags of one channel model on a swept output
// ----------------------------------------------------------------------------

// The channel is idle (en low, on high) and its output follows a source
// through R_LOAD = 1 kOhm onto C_L, as in the transistor window bench: down
// from -1.2 to -2.0 V and back at 4 mV/us. Writes each flag change.

`timescale 1ns / 1ps

`ifndef KLOVAN_PARAMS
`include "klovan_params.svh"
`endif

module klovan_sweep_tb;
  parameter real R_LOAD   = 1e3;
  parameter real START_NS = 5000.0;
  parameter real RAMP_NS  = 200000.0;
  parameter real HIGH_V   = -1.2;
  parameter real LOW_V    = -2.0;

  logic en = 1'b0, on = 1'b1;
  real  other = 0.0, i_extra, drive, now;
  real  out, rail, ctrl, cz, i_pump, ripple;
  logic hi, lo;

  klovan_channel #(`KLOVAN_PARAMS, .R_L(R_LOAD)) dut (
    .en(en), .on(on), .other(other), .i_extra(i_extra), .out(out), .hi(hi), .lo(lo),
    .rail(rail), .ctrl(ctrl), .cz(cz), .i_pump(i_pump), .ripple(ripple));

  // source level, as a current into R_LOAD
  always #(10.0) begin
    now = $realtime;
    if (now < START_NS)
      drive = HIGH_V;
    else if (now < START_NS + RAMP_NS)
      drive = HIGH_V + (LOW_V - HIGH_V) * (now - START_NS) / RAMP_NS;
    else
      drive = LOW_V + (HIGH_V - LOW_V) * (now - START_NS - RAMP_NS) / RAMP_NS;
    i_extra = drive / R_LOAD;
  end

  initial i_extra = HIGH_V / R_LOAD;

  always @(hi) if ($realtime > START_NS) $display("flag hi %0d %.9e %.6f", hi, $realtime * 1e-9, out);
  always @(lo) if ($realtime > START_NS) $display("flag lo %0d %.9e %.6f", lo, $realtime * 1e-9, out);

  initial begin
    #(START_NS + 2.0 * RAMP_NS);
    $finish;
  end
endmodule
