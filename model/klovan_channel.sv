// ----------------------------------------------------------------------------
// klovan_channel.sv: real-number model of one regulated channel
// ----------------------------------------------------------------------------

// Cycle-averaged: every quantity is its mean over a pump period, advanced
// in fixed steps of STEP_NS. Voltages in V, currents in A, times in s.

`timescale 1ns / 1ps

module klovan_channel #(
  // integration step
  parameter real STEP_NS     = 20.0,
  parameter real PERIOD      = 667e-9,    // pump clock period, for the ripple
  parameter real RIPPLE_S    = 1.0,       // ripple = S I_o T / C_L, S from the pump's current shape

  // load and reference
  parameter real R_L         = 400e3,     // rated load
  parameter real C_L         = 1e-9,
  // flying capacitors that move with the output: n2 by du, n1 by du / 2,
  // so C_pump = C_2 + C_1 / 2 adds to the load while the output ramps
  parameter real C_PUMP      = 45e-12,
  parameter real VREF        = 1.2,

  // current-fed pump: I_o = (V_s / R_o) ln(1 + exp((A V_rail - B - u) / V_s)), u = -out
  parameter real PUMP_A      = 1.5,
  parameter real PUMP_B      = 1.7,
  parameter real PUMP_R      = 30e3,
  parameter real PUMP_VS     = 0.2,
  // rail current that the pump draws: I_draw = K I_o + G_bp V_rail
  parameter real DRAW_K      = 2.0,
  parameter real DRAW_G      = 1e-6,
  // rail: C_rail dV_rail/dt = I_s - I_draw - I_sh
  parameter real RAIL_C      = 15e-12,
  // rail clamp: I_sh = I_S ln^2(1 + exp((V_rail + R_pk I_draw - V_k) / (2 V_e)))
  parameter real CLAMP_IS    = 1e-5,
  parameter real CLAMP_VK    = 2.4,
  parameter real CLAMP_VE    = 0.03,
  parameter real CLAMP_RPK   = 2e3,

  // transconductor and 1:6 mirror, I_s = 6 I_gm:
  // V_ov = 2 n U_T ln(1 + exp((ctrl - V_t) / (2 n U_T))), b = beta R_s,
  // I_gm = ((1 + b V_ov) - sqrt(1 + 2 b V_ov)) / (beta R_s^2)
  parameter real GM_BETA     = 50e-6,
  parameter real GM_VT       = 0.7,
  parameter real GM_RS       = 40e3,
  parameter real GM_N        = 1.4,
  parameter real GM_UT       = 0.0257,

  // amplifier: x = gm (dv - V_os) / I_t, i = I_t x / (1 + |x|^p)^(1/p) - g_o (ctrl - V_q)
  parameter real EA_GM       = 16e-6,
  parameter real EA_IT       = 2e-6,
  parameter real EA_P        = 3.0,
  parameter real EA_GO       = 2e-8,
  parameter real EA_VOS      = 0.0,       // input offset at ctrl = V_q
  parameter real EA_VQ       = 0.9,
  parameter real EA_VTOP     = 1.16,      // ctrl at most tap + V_top
  parameter real EA_DELAY    = 0.3e-6,    // from en until the amplifier drives ctrl
  // compensation: ctrl = cz + R_z i, C_c dcz/dt = (ctrl - cz) / R_z
  parameter real RZ          = 3.6e6,
  parameter real CC          = 3.5e-12,
  // anti-windup clamp: cz at most start + V_aw
  parameter real AW_V        = 0.6,
  // start value: start = V_start (1 - exp(-t_en / tau)); cz on start while
  // the hold (the window's hi) is high, and for the preset time after en
  parameter real START_V     = 0.96,
  parameter real START_TAU   = 0.5e-6,
  parameter real PRESET_T    = 2.5e-6,

  // divider: tap = TAP0 + K_div out; injection I_inj = (V_inj - out) / R_div
  parameter real DIV_K       = 3.0 / 14.0,
  parameter real DIV_TAP0    = 0.943,
  parameter real DIV_R       = 13e6,
  parameter real DIV_VINJ    = 1.2,
  // string taps
  parameter real REF_V       = 0.6,
  parameter real THR_HI_V    = 0.632,
  parameter real THR_LO_V    = 0.568,

  // window comparators on the tap: offset, hysteresis and delay of each flag
  parameter real WIN_HI_OS   = 0.0,
  parameter real WIN_LO_OS   = 0.0,
  parameter real WIN_HYST    = 0.0,
  parameter real WIN_HI_T    = 0.8e-6,
  parameter real WIN_LO_T    = 0.0,

  // output clamp: V_ov = max(0, -other - V_t), I_sat = K_sat V_ov^2, G = G_on V_ov,
  // I_cl = -sign(out) I_sat tanh(|out| G / I_sat)
  parameter real CL_GON      = 60e-6,
  parameter real CL_KSAT     = 26e-6,
  parameter real CL_VT       = 0.62
) (
  input  logic en,        // channel enabled (amplifier, drive)
  input  logic on,        // bias, strings and windows powered (not pd)
  input  real  other,     // the other channel's output, gate of the clamp
  input  real  i_extra,   // load current beyond the rated load, into the output
  output real  out,
  output logic hi,        // tap above thr_hi: output above the window
  output logic lo,        // tap below thr_lo: output below the window
  output real  rail,
  output real  ctrl,
  output real  cz,
  output real  i_pump,    // current that the pump pulls out of the output
  output real  ripple     // estimated peak-to-peak ripple, S I_o T / C_L
);

  localparam real DT = STEP_NS * 1e-9;

  real  t_en;             // time of the last rise of en
  real  start, tap, dv, i_amp, i_s, i_draw, i_sh, i_inj, i_cl, u;
  real  x, vov, g, isat, f, df, peak, e, sp, drail;
  logic hi_now, lo_now, hold, amp_on;
  integer k;

  function automatic real softplus(input real v);
    softplus = (v > 30.0) ? v : $ln(1.0 + $exp(v));
  endfunction

  function automatic real sigmoid(input real v);
    sigmoid = 1.0 / (1.0 + $exp(-v));
  endfunction

  // series current of the transconductor and mirror at ctrl
  function automatic real series(input real c);
    real nu, ov, bb;
    nu = 2.0 * GM_N * GM_UT;
    ov = nu * softplus((c - GM_VT) / nu);
    bb = GM_BETA * GM_RS;
    series = 6.0 * ((1.0 + bb * ov) - $sqrt(1.0 + 2.0 * bb * ov)) / (GM_BETA * GM_RS * GM_RS);
  endfunction

  // pump output current at a rail level
  function automatic real pump(input real r, input real depth);
    pump = PUMP_VS / PUMP_R * softplus((PUMP_A * r - PUMP_B - depth) / PUMP_VS);
  endfunction

  initial begin
    out = 0.0; rail = 0.0; ctrl = 0.0; cz = 0.0; start = 0.0; i_pump = 0.0;
    ripple = 0.0; t_en = 0.0; hi = 1'b0; lo = 1'b0; hold = 1'b0;
  end

  always @(posedge en) t_en = $realtime * 1e-9;

  // window flags, each after its delay
  always @(hi_now) hi <= #(WIN_HI_T * 1e9) hi_now;
  always @(lo_now) lo <= #(WIN_LO_T * 1e9) lo_now;

  always #(STEP_NS) begin
    // divider and string
    tap = DIV_TAP0 + DIV_K * out;
    dv  = tap - REF_V;

    // window comparators, with half the hysteresis either side
    if (!on) begin
      hi_now = 1'b0;
      lo_now = 1'b0;
    end else begin
      hi_now = (tap - THR_HI_V - WIN_HI_OS) > (hi_now ? -WIN_HYST / 2 : WIN_HYST / 2);
      lo_now = (THR_LO_V + WIN_LO_OS - tap) > (lo_now ? -WIN_HYST / 2 : WIN_HYST / 2);
    end
    hold = hi;

    // start replica, and the amplifier once biased
    start  = en ? START_V * (1.0 - $exp(-($realtime * 1e-9 - t_en) / START_TAU)) : 0.0;
    amp_on = en && on && ($realtime * 1e-9 - t_en >= EA_DELAY);

    // compensation node: on start while held or preset, else integrating
    if (!en)
      cz = 0.0;
    else if (hold || ($realtime * 1e-9 - t_en < PRESET_T))
      cz = start;
    else
      cz = cz + DT * (ctrl - cz) / (RZ * CC);
    if (cz > start + AW_V && en)
      cz = start + AW_V;

    // ctrl = cz + R_z i(ctrl), linear in ctrl, within the amplifier's swing
    if (!en)
      ctrl = 0.0;
    else if (!amp_on)
      ctrl = cz;
    else begin
      x    = EA_GM * (dv - EA_VOS) / EA_IT;
      ctrl = (cz + RZ * (EA_IT * x / $pow(1.0 + $pow((x < 0.0) ? -x : x, EA_P), 1.0 / EA_P)
                         + EA_GO * EA_VQ)) / (1.0 + RZ * EA_GO);
      if (ctrl > tap + EA_VTOP) ctrl = tap + EA_VTOP;
      if (ctrl < 0.0) ctrl = 0.0;
    end
    i_s = en ? series(ctrl) : 0.0;

    // rail, one backward-Euler step solved by Newton on
    // C_rail (V - V_old) / dt = I_s - I_draw(V) - I_sh(V)
    u = -out;
    drail = rail;
    for (k = 0; k < 4; k = k + 1) begin
      e      = (PUMP_A * drail - PUMP_B - u) / PUMP_VS;
      i_pump = PUMP_VS / PUMP_R * softplus(e);
      i_draw = DRAW_K * i_pump + DRAW_G * drail;
      peak   = (drail + CLAMP_RPK * i_draw - CLAMP_VK) / (2.0 * CLAMP_VE);
      sp     = softplus(peak);
      i_sh   = CLAMP_IS * sp * sp;
      f      = RAIL_C * (drail - rail) / DT - i_s + i_draw + i_sh;
      df     = RAIL_C / DT + DRAW_K * PUMP_A / PUMP_R * sigmoid(e) + DRAW_G
             + CLAMP_IS * sp * sigmoid(peak) / CLAMP_VE
               * (1.0 + CLAMP_RPK * (DRAW_K * PUMP_A / PUMP_R * sigmoid(e) + DRAW_G));
      drail  = drail - f / df;
      if (drail < 0.0) drail = 0.0;
    end
    rail   = drail;
    i_pump = pump(rail, u);

    // output clamp, gated by the other output
    vov  = -other - CL_VT;
    if (vov < 0.0) vov = 0.0;
    isat = CL_KSAT * vov * vov;
    g    = CL_GON * vov;
    i_cl = (isat > 0.0) ? isat * ((out < 0.0) ? 1.0 : -1.0)
                          * $tanh(((out < 0.0) ? -out : out) * g / isat) : 0.0;

    // divider injection (it stays on vref in power-down) and the output
    i_inj  = (DIV_VINJ - out) / DIV_R;
    out    = out + DT * (-i_pump + i_inj + i_cl - out / R_L + i_extra) / (C_L + C_PUMP);
    ripple = RIPPLE_S * i_pump * PERIOD / C_L;
  end

endmodule
