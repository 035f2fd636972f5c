.. --------------------------------------------------------------------------
.. model.rst: real-number model of one channel
.. --------------------------------------------------------------------------

=====================
KLOVAN channel model
=====================

model/klovan_channel.sv is a real-number SystemVerilog model of one channel,
for system simulations of the receiver and for the records that are too long
for transistors. Every quantity is its mean over a pump period, advanced in
fixed steps of 20 ns, so the model has no clock and no ripple of its own and
gives the ripple as an estimate. It runs in Icarus (iverilog -g2012), and
its parameters are fitted at each corner from short block runs of the
transistors, in the same run that uses them (bench model, klovan/model.py,
klovan/fit.py). The parameters are never stored in the repository.

1. Equations
============

The model carries the pump, the amplifier, the divider and string, the two
window comparators, the output clamp and the rated load. Voltages are in V
and currents in A, u = -out is the depth of the output, and dv = tap - ref06
is the amplifier's input. The following table gives each equation with the
parameters that it uses.

+----------------------+---------------------------------------------------------------+----------------------------------+
| Part                 | Equation                                                      | Parameters                       |
+======================+===============================================================+==================================+
| Pump                 | I_o = (V_s / R_o) ln(1 + exp((A V_rail - B - u) / V_s))       | PUMP_A, PUMP_B, PUMP_R, PUMP_VS  |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Rail draw            | I_draw = K I_o + G_bp V_rail                                  | DRAW_K, DRAW_G                   |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Rail clamp           | I_sh = I_S ln^2(1 + exp((V_rail + R_pk I_draw - V_k) / 2V_e)) | CLAMP_IS, CLAMP_VK, CLAMP_VE,    |
|                      |                                                               | CLAMP_RPK                        |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Rail                 | C_rail dV_rail/dt = I_s - I_draw - I_sh, backward Euler       | RAIL_C                           |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Series current       | V_ov = 2nU_T ln(1 + exp((ctrl - V_t) / 2nU_T)), b = beta R_s, | GM_BETA, GM_VT, GM_RS, GM_N,     |
|                      | I_s = 6 ((1 + b V_ov) - sqrt(1 + 2b V_ov)) / (beta R_s^2)     | GM_UT                            |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Amplifier            | x = gm (dv - V_os) / I_t,                                     | EA_GM, EA_IT, EA_P, EA_GO,       |
|                      | i = I_t x / (1 + abs(x)^p)^(1/p) - g_o (ctrl - V_q)           | EA_VOS, EA_VQ                    |
+----------------------+---------------------------------------------------------------+----------------------------------+
| ctrl                 | ctrl = cz + R_z i, at most tap + V_top, at least 0            | RZ, EA_VTOP                      |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Compensation         | C_c dcz/dt = (ctrl - cz) / R_z, cz at most start + V_aw       | CC, AW_V                         |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Start and hold       | start = V_start (1 - exp(-t_en / tau)); cz = start while hi   | START_V, START_TAU, PRESET_T,    |
|                      | or for PRESET_T after en; no amplifier current for EA_DELAY   | EA_DELAY                         |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Divider              | tap = TAP0 + K_div out, I_inj = (V_inj - out) / R_div         | DIV_TAP0, DIV_K, DIV_VINJ, DIV_R |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Windows              | hi: tap > thr_hi + os_hi, lo: tap < thr_lo + os_lo, with      | THR_HI_V, THR_LO_V, WIN_HI_OS,   |
|                      | half the hysteresis either side and a delay on each flag      | WIN_LO_OS, WIN_HYST, WIN_HI_T,   |
|                      |                                                               | WIN_LO_T, REF_V                  |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Output clamp         | V_ov = max(0, -other - V_t), I_sat = K_sat V_ov^2,            | CL_GON, CL_KSAT, CL_VT           |
|                      | I_cl = -sign(out) I_sat tanh(abs(out) G_on V_ov / I_sat)      |                                  |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Output               | (C_L + C_pump) dout/dt = -I_o + I_inj + I_cl - out / R_L      | R_L, C_L, C_PUMP                 |
|                      | + i_extra, with C_pump = C_2 + C_1 / 2                        |                                  |
+----------------------+---------------------------------------------------------------+----------------------------------+
| Ripple estimate      | S I_o T / C_L                                                 | RIPPLE_S, PERIOD                 |
+----------------------+---------------------------------------------------------------+----------------------------------+

The hold is the window's hi flag, as in klovan_ea, so the compensation node
is released when the output first passes the upper window edge. C_pump
stands for the flying capacitors, whose pumped nodes move with the output
while it ramps (n2 by the whole step, n1 by half of it). Without it the
model's start-up ran 4 % fast at tt (KLOVAN design failures met, section 30).
The model's ports are en, on, other (the clamp gate), i_extra (load current
into the output beyond the rated load) and the outputs out, hi and lo, with
rail, ctrl, cz, i_pump and ripple for plots.

2. Block runs and fits
======================

The bench model runs five block decks in benches/model/ through the
sign-off header and netlist of its corner, fits the parameters with
klovan/fit.py, and only then runs the model. The following table gives
what each deck holds and measures.

+-----------+---------------------------------------------------------------+--------------------------------------+
| Deck      | Circuit and analysis                                          | Parameters                           |
+===========+===============================================================+======================================+
| pump.sp   | seven drives and cores, rail fed by 15, 50 or 90 uA, output   | pump, rail draw, clamp peak R_pk,    |
|           | held at -0.4, -1.0 or -1.6 V, 10 us, averages of the last     | ripple shape S                       |
|           | four periods, each checked against the four before            |                                      |
+-----------+---------------------------------------------------------------+--------------------------------------+
| drive.sp  | drive with the rail held: ac of the rail, operating point,    | RAIL_C, START_V, series current,     |
|           | sweeps of ctrl and of the rail                                | rail clamp                           |
+-----------+---------------------------------------------------------------+--------------------------------------+
| amp.sp    | amplifiers with bias and drive: output current against dv at  | amplifier, V_top, V_aw, R_z, C_c,    |
|           | ctrl 0.6, 0.9 and 1.2 V, swing with the hold on, admittance   | EA_DELAY, START_TAU, PRESET_T        |
|           | of ctrl (10 Hz to 300 kHz fitted), a 6 us release             |                                      |
+-----------+---------------------------------------------------------------+--------------------------------------+
| core.sp   | cores: ac of each flying capacitor, sweeps of the output and  | C_1, C_2, divider, injection, string |
|           | of the clamp gate                                             | taps, output clamp                   |
+-----------+---------------------------------------------------------------+--------------------------------------+
| window.sp | core, bias and window: the output swept down and up (static   | window offsets, hysteresis, delays   |
|           | trip points), and ramps of 20 mV/us through each trip         |                                      |
+-----------+---------------------------------------------------------------+--------------------------------------+

Every fit prints its root-mean-square error (fit_*_err_pct), which stayed
within 3.6 % at every corner. A fit that cannot converge, a deck that
stops or a pump cell that has not settled ends the bench with an error.
The window's flags lead the output by up to 1.1 us in a 20 mV/us ramp at
some corners (lo at every corner, hi at ss_cold), and lo rises at -1.62 V
when the output steps by 200 mV in 5 ns. The cause was not run down. A
flag cannot change before its input, so the model takes a lead as no
delay.

The following table gives the fitted values of the parameters that set the
start-up, from the block runs of make model-records on the sources of
commit 83772ec.

+---------------------------+--------+---------+--------+---------+
| Parameter                 | tt     | ss_cold | ss_hot | ff_cold |
+===========================+========+=========+========+=========+
| PUMP_A                    | 1.394  | 1.350   | 1.378  | 1.396   |
+---------------------------+--------+---------+--------+---------+
| PUMP_B, V                 | 1.512  | 1.590   | 1.505  | 1.472   |
+---------------------------+--------+---------+--------+---------+
| PUMP_R, kOhm              | 23.3   | 21.8    | 22.7   | 24.4    |
+---------------------------+--------+---------+--------+---------+
| DRAW_K                    | 1.93   | 1.96    | 1.94   | 1.92    |
+---------------------------+--------+---------+--------+---------+
| CLAMP_VK, V               | 2.438  | 2.646   | 2.441  | 2.397   |
+---------------------------+--------+---------+--------+---------+
| EA_VTOP, V                | 1.181  | 1.238   | 1.128  | 1.230   |
+---------------------------+--------+---------+--------+---------+
| EA_GM, uS                 | 15.9   | 18.1    | 14.5   | 24.4    |
+---------------------------+--------+---------+--------+---------+
| RZ, MOhm                  | 3.86   | 5.57    | 4.05   | 3.36    |
+---------------------------+--------+---------+--------+---------+
| CC, pF                    | 3.49   | 3.89    | 3.77   | 3.18    |
+---------------------------+--------+---------+--------+---------+
| C_PUMP, pF                | 44.8   | 49.3    | 49.3   | 40.4    |
+---------------------------+--------+---------+--------+---------+
| START_V, V                | 0.964  | 0.988   | 0.947  | 0.974   |
+---------------------------+--------+---------+--------+---------+
| RIPPLE_S                  | 0.540  | 0.535   | 0.542  | 0.549   |
+---------------------------+--------+---------+--------+---------+

3. Agreement with the transistors
=================================

The same bench runs one channel's transistor start-up from the same
netlist (benches/channel.sp: the channel and its bias, the enables and
phases driven at 3.3 V through 1 kOhm with 5 ns edges, both outputs on the
rated load and released at 1 us), and the model's start-up from the same
state. Both start-up times are read by klovan.measure.settling_time (2 % of
the settled output, cycle averages). The row model_startup holds their
difference within 15 %, and the row model_vout holds the model's settled
output to -1.600 V within 40 mV. The following table gives the figures of
the clean-clone CI run of commit 83772ec, with an empty HOME (the
fit of V_aw changed after it, and the same bench at every corner gave the
same figures again on commit a490f88's sources).

+------------------------------------+--------+---------+--------+---------+------+
| Figure                             | tt     | ss_cold | ss_hot | ff_cold | Unit |
+====================================+========+=========+========+=========+======+
| model_startup (startup_err_pct),   | 0.68   | 2.56    | 1.49   | 5.48    | %    |
| at most 15                         |        |         |        |         |      |
+------------------------------------+--------+---------+--------+---------+------+
| Start-up, model                    | 52.43  | 60.77   | 60.22  | 52.66   | us   |
+------------------------------------+--------+---------+--------+---------+------+
| Start-up, transistors (extracted   | 52.79  | 62.36   | 61.13  | 49.92   | us   |
| core, one channel)                 |        |         |        |         |      |
+------------------------------------+--------+---------+--------+---------+------+
| model_vout, -1640 to -1560         | -1599.7| -1600.2 | -1599.9| -1600.0 | mV   |
+------------------------------------+--------+---------+--------+---------+------+
| Settled output, transistors        | -1601.0| -1601.3 | -1601.1| -1600.9 | mV   |
+------------------------------------+--------+---------+--------+---------+------+
| Ripple, model estimate             | 1.52   | 1.48    | 1.52   | 1.56    | mV   |
+------------------------------------+--------+---------+--------+---------+------+
| Ripple, transistors                | 1.47   | 1.45    | 1.47   | 1.49    | mV   |
+------------------------------------+--------+---------+--------+---------+------+
| Model, simulated us per CPU second | 339    | 263     | 273    | 257     |      |
+------------------------------------+--------+---------+--------+---------+------+
| Transistors, simulated us per CPU  | 1.78   | 1.63    | 1.46   | 1.73    |      |
| second                             |        |         |        |         |      |
+------------------------------------+--------+---------+--------+---------+------+

The model runs about 170 times faster than one channel's transistors. No
transistor start-up was rerun. The planted fault ea_pair_unequal (the
amplifier's second input device at 4 um) moves the transistors' settled
output to -348 to -708 mV and the model's to -354 to -714 mV over the four
corners (the bench at each corner on a patched copy of the sources of
commit a490f88), so model_vout fails at every corner. In the CI run of
commit 83772ec the same fault ended the bench with an error at three
corners, because the anti-windup level was then read where the fitted
amplifier current reached half its tail current, which the offset pushed
outside the sweep, so that CI run ended SIGNOFF FAIL on the faults check.
V_aw is now read 0.1 to 0.2 V past the amplifier's balance.

4. Window trip points across mismatch
=====================================

`make model-records` runs the window deck over 20 mismatch samples at tt
(bench model_window, signoff's fixed seeds), takes the mean and sigma of
each window offset, string tap and divider figure from them, and draws 100
model channels from those sigmas with a fixed seed (20261224). Each model
channel's output is swept from -1.2 to -2.0 V and back at 4 mV/us through
1 kOhm (model/klovan_sweep_tb.sv), and its trip points are the means of the
two directions. The following table gives the result, from make
model-records on the sources of commit 83772ec (483 CPU seconds for the
block runs and fits, 92 s for the model runs).

+------------------------+---------+-------+---------+---------+--------------+
| Trip point, mV         | Mean    | Sigma | Min     | Max     | Outside band |
+========================+=========+=======+=========+=========+==============+
| hi, transistors        | -1447.1 | 23.4  | -1497.3 | -1412.3 | 6 of 20      |
+------------------------+---------+-------+---------+---------+--------------+
| hi, model              | -1446.0 | 22.1  | -1501.8 | -1397.6 | 27 of 100    |
+------------------------+---------+-------+---------+---------+--------------+
| lo, transistors        | -1738.3 | 16.3  | -1771.3 | -1711.3 | 5 of 20      |
+------------------------+---------+-------+---------+---------+--------------+
| lo, model              | -1737.9 | 17.2  | -1780.1 | -1698.0 | 27 of 100    |
+------------------------+---------+-------+---------+---------+--------------+

The band is that of the rows window_trip_hi and window_trip_lo, which hold
the nominal trip points within 25 mV. The comparator offset dominates
(4.6 mV sigma at the tap for hi, 3.6 mV for lo, 14/3 times that at the
output), and about a quarter of the samples fall outside the band, so a
tester that reads the flags near the window's edges must allow for some
70 mV (3 sigma) at the output. In regulation the output sits 147 mV inside
each edge, so the self-test's reading of a regulated output is not at risk.

5. Load steps over the load range
=================================

The same target fits the model at each corner (bench model_fit) and steps
the load of a regulating model channel (model/klovan_load_tb.sv) at 400 us,
from 1 to 2, 2 to 4 and 8 to 16 uA with the resistive load removed, and
from 4 to 8 uA on the rated 400 kOhm with a 4 uA step, as the transistor
bench loadstep. Ring ratio and dip are read by klovan.measure.ring_ratio.
The following table gives the result of make model-records on the sources
of commit 83772ec, with the transistor figures of the loadstep bench in
the CI run of commit 360ceb8 beside the 4 to 8 uA step.

+-----------------+-----------+-----------+-----------+-----------+
| Step            | tt        | ss_cold   | ss_hot    | ff_cold   |
+=================+===========+===========+===========+===========+
| 1 to 2 uA       | 0, 2.9 mV | 0, 2.2 mV | 0, 3.5 mV | 0, 1.9 mV |
+-----------------+-----------+-----------+-----------+-----------+
| 2 to 4 uA       | 0, 4.9 mV | 0, 3.9 mV | 0, 6.0 mV | 0, 3.3 mV |
+-----------------+-----------+-----------+-----------+-----------+
| 4 to 8 uA       | 0, 9.0 mV | 0, 6.8 mV | 0, 11.4 mV| 0, 6.1 mV |
+-----------------+-----------+-----------+-----------+-----------+
| 4 to 8 uA,      | 0,        | 0,        | 0,        | 0,        |
| transistors     | 10.8 mV   | 8.0 mV    | 12.1 mV   | 8.5 mV    |
+-----------------+-----------+-----------+-----------+-----------+
| 8 to 16 uA      | 0, 21.1 mV| 0, 11.1 mV| 0, 19.5 mV| 0.39,     |
|                 |           |           |           | 18.9 mV   |
+-----------------+-----------+-----------+-----------+-----------+

Each cell gives the ring ratio, then the dip. The model's dip at the rated
step is 6 to 28 % smaller than the transistors'. The model leaves out the
pump's half-period delay and sees the rail's sawtooth only through the
clamp's peak term, and no run has shown which of the two sets the
difference. Its ring ratio of 0.39 at 8 to 16 uA and ff_cold is above
the 0.25 that the stability row allows at the rated load. No transistor
run has been made at that step, so it stands as the model's prediction.

6. Speed
========

The model's start-up (150 us) takes about 0.4 CPU seconds in vvp, and the
transistor start-up of one channel takes 60 to 70. The bench prints both
as simulated microseconds per CPU second (model_us_per_cpu_s,
spice_us_per_cpu_s), measured in the same run, and section 3 gives them.
