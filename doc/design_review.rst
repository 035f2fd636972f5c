.. --------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. --------------------------------------------------------------------------

=========================
KLOVAN design review
=========================

1. Findings of the plan review
==============================

The plan was reviewed before design by readers who had no part in it. The
table gives each failing case, its severity, the fix in the design, and the
test or run that covers it. Bench names refer to signoff/klovan.toml. Every
macro figure in this document comes from the CI run of commit 64d0fc9, on
the schematic, and block figures from runs of each block bench at tt,
ss_cold, ss_hot and ff_cold on commit 99b924d, unless they name another run
(the figures of DR-7, DR-9, DR-16, DR-21, DR-24 and DR-33 come from the CI
run of commit 360ceb8, on the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 38

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With sel = 0 the idle window had no supply on the 3.3 V side and read
       (0, 0), in window, for an output at 0 V. Always-on windows and bias
       broke the power-down current.
     - blocks
     - A fifth level shifter carries on = !pd to the bias, both windows and
       the string switches. en_a and en_b switch only amplifier and driver.
     - Flags in all three modes, each held by a row at every corner:
       steady_flags (0, 0, 1, 0), swap_flags_before (0, 0, 1, 0) and
       window_flags (1, 0, 0, 0) after the swap, powerdown_flags
       (0, 0, 0, 0). powerdown_current at tt (0.315 uA).
   * - DR-2
     - Runs with only the output set by .ic start with the loop open, and a
       run stopped before it settles reports the start-up transient as the
       offset.
     - blocks
     - steady and drift start channel A with its output, rail and
       compensation node set and release pd at 1 us. mc, swap, loadstep and
       powerdown start regulating, with 140 nodes held at each corner's settled values
       while the operating point is solved (benches/start.toml). startup
       starts at 0 V on purpose. The measurement gives no value when the
       cycle average moved more than 1 mV in the last 20 us.
     - tests/test_measure.py and tests/test_post.py feed unsettled waveforms
       and expect no value. Rows vout_active, vout_mc and vout_mc_sigma;
       steady prints t_settled_us.
   * - DR-3
     - The pump is current-fed, so the plant is R_L C_L with an integrator
       above it, and a transconductor limited by the amplifier's span starves
       start-up at ss_cold.
     - blocks
     - Loop set on the current-fed plant (section 2, DR-14 and DR-17). The
       rail clamp takes what the pump cannot use, so start-up does not rest
       on the series current.
     - blk_drive: 60.4 to 62.1 uA of series current at ss_cold with ctrl at
       the top of the amplifier's span (1.96 V), against the 100 uA asked, so
       the item stays in signoff/pending (series_current). Start-up at
       ss_cold reaches 2 % in 64.7 us (row startup).
   * - DR-4
     - At enable the amplifier slews from off and winds up its compensation
       node.
     - blocks
     - Start hold on the window flag and anti-windup clamp (DR-18).
     - Rows startup and startup_overshoot at every corner.
   * - DR-5
     - A stiff clamp at ss_cold needs more pump current to be beaten at a
       swap than the pump gives, so the swap stalls.
     - blocks
     - A 12 MOhm divider, and a clamp sized on the swap at the slow corners
       (DR-12, DR-19).
     - Rows idle, startup_swap and swap_idle_time at every corner.
   * - DR-6
     - The rail pole was stated without a derivation, and it moves with load
       and corner.
     - margin
     - Rail pole derived from the pump's incremental conductance at both
       loads.
     - blk_rail: 643 to 818 kHz at 4 uA and 862 to 1197 kHz at 8 uA over the
       four corners (15.2 pF at tt). The loop's crossover (about 50 kHz)
       lies below a tenth of the lowest.
   * - DR-7
     - Node n1 rises about one diode drop above the grounded n-wells of D1
       and D2 each period and injects into the substrate, which the models
       do not show.
     - risk
     - Stage 1 is drawn in an n-well of its own, with its own tap, inside a
       closed ring of 1 um substrate ties 2 um outside the well. D3 and the
       clamp sit in a second well, the string 33 um and the divider and
       vref switch 150 um or more away (KLOVAN core layout, section 2).
     - steady and startup print the stage-1 junction current, summed over
       every device terminal on n1 of the extracted core, as its mean over
       the settled window (ibulk1_na) and its peak over the whole run
       (ibulk1_peak_na). In steady the mean is 0.022 nA at tt and
       9.24 nA at ss_hot (CI run of commit 360ceb8, extracted core). The
       peaks are given under DR-24. The kit models no substrate current,
       so no simulation shows what the ring collects.
   * - DR-8
     - D2 sees about 3.4 V at ss_cold in regulation, above the 3.3 V rating.
     - risk
     - The benches record the largest voltage across a device pair of the
       pump and clamp (vstress_v).
     - vstress_v over the settled window and the burst apart (DR-22).
   * - DR-9
     - The CI budget was counted without the strings, dividers and valid
       bench lengths.
     - blocks CI
     - The CPU cost is measured on the macro and written in the README.
     - README, section 5 (214 CPU minutes (12849 s) and 33.7 minutes on 8 cores, CI run of commit 360ceb8, extracted core).

2. Findings of the review of the first macro
============================================

The first macro was read and simulated by a reviewer who had no part in
it. The table below gives its findings with the repairs made.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 38

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-10
     - The amplifier's load ran near triode (ctrl 0.63 V against d1 at
       1.39 V at ss_hot), which cost gain and 32 mV at the output.
     - blocks
     - Self-cascode load near weak inversion, input pair of 40 um by 4 um,
       narrow transconductor (2 um by 2 um with 40 kOhm), so ctrl regulates
       within 0.1 V of d1. The ctrl clamp, whose leakage loaded ctrl at hot,
       was removed.
     - Row ea_gain (60 dB or more) on blk_ea_dc at the regulating ctrl,
       rail held at 2.0 V: 68.9, 65.4, 65.7 and 70.6 dB (tt, ss_cold,
       ss_hot, ff_cold, CI run), and 66.4 to 70.4 dB at the crossings (runs
       of commit de0876f, KLOVAN block benches at crossed corners). Rows
       vout_active and vout_mc.
   * - DR-11
     - Unlimited start-up drive: the rail reached vdd33, n1 and n2 rose over
       1 V above the grounded wells, and D2 saw 4.2 to 4.8 V.
     - blocks, reliability
     - Rail clamp (two PMOS diodes driving an NMOS shunt, knee near 2.3 V at
       tt and 2.55 V at ss_cold); the series current keeps the mirror's full
       value.
     - blk_ea: rail at most 2.57 to 2.77 V during start-up. startup prints
       vstress_v and the stage-1 junction current at every corner.
   * - DR-12
     - The clamp was too weak to clear the old output after a swap.
     - blocks
     - Clamp of 4 um by 2 um, eight times the first.
     - blk_swap: the old output is within 20 mV of 0 V 133 to 178 us after
       the swap. Rows swap_idle and swap_idle_time at every corner.
   * - DR-13
     - The idle row could not fail: the idle output started at 0 V and was
       read before it settled.
     - blocks
     - The idle output starts at its open level (+37 mV), and idle_mv carries
       the settling test.
     - Row idle. The planted fault clamp_own_gate was caught by it
       (idle 36.0 to 37.8 mV against at most 20 mV at every corner, CI run of commit 64d0fc9).
   * - DR-14
     - The slow closed-loop pole near the R_z C_c zero left a 21 to 27 us
       tail, so runs did not settle within 100 us at the slow corners.
     - blocks
     - R_z 3.6 MOhm and C_c 3.5 pF with a 16 to 19 uS input pair put the
       zero near a quarter of the crossover. A 0.3 pF capacitor across the
       lower divider cancels the pole of the 2 MOhm tap.
     - steady prints t_settled_us (39.1, 62.1, 52.6 and 44.4 us at tt,
       ss_cold, ss_hot and ff_cold, from release). Rows vout_active, vout_mc and stability.
   * - DR-15
     - D2 in regulation exceeds the 3.3 V rating, and the start-up added up
       to 4.8 V.
     - reliability
     - The rail clamp keeps the start-up near the regulated stress.
     - vstress_v and the burst in steady, startup, swap and powerdown at
       every corner (DR-22).
   * - DR-16
     - The whole CI took 569 CPU minutes at a 1 ns step.
     - blocks CI
     - Benches start near their final state and are as long as their figures
       need. Edge-rate capacitors make the Newton divergence at logic
       edges rare, and the step limit is 10 ns.
     - README, section 5 (214 CPU minutes (12849 s) and 33.7 minutes on 8 cores, CI run of commit 360ceb8, extracted core).

3. Findings of the review of the revised plan
=============================================

The revised plan was read by one more reviewer. Its findings and their
coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 38

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-17
     - A 25 kHz crossover leaves 6.9 mV at 40 us after a 4 uA step.
     - blocks
     - Crossover near 50 kHz with the zero near a quarter of it.
     - Row stability at every corner. loadstep starts regulating from the
       settled values, with the step at 30 us and 60 us after it.
   * - DR-18
     - A hold released by the rail alone winds up; holding ctrl starves the
       rail.
     - blocks
     - Only the compensation node is held, on the replica, while the window's
       hi flag (a new 3.3 V output hold of klovan_window, a new input hold
       of klovan_ea) reads the output outside -1.450 V. A weak clamp keeps
       the node below the replica plus about 0.3 V, so the 8 uA load is not
       touched.
     - blk_ea overshoot 22.5, 5.2, 19.6 and 28.9 mV. Rows startup_overshoot
       and swap_overshoot (50 mV) at every corner.
   * - DR-19
     - The pump's 90 kOhm source resistance could stall the new channel
       against a four-times clamp.
     - margin
     - Clamp sized on the swap at ss_cold and ss_hot. The rail decoupling
       stays at 15 pF, because the swap completes without more.
     - blk_swap: new output within 2 % 87 to 108 us after the swap. Row
       startup_swap.
   * - DR-20
     - A 240 us swap bench gave no value for the old output.
     - blocks
     - swap runs until the old output has settled and prints t_idle_us. It
       now starts regulating, with sel at 10 us, and lasts 260 us.
     - Own row swap_idle_time, at most 250 us, which the self-test waits:
       148.8, 168.0, 177.0 and 133.5 us.
   * - DR-21
     - The CI estimate left out runs.
     - blocks CI
     - Every run is counted.
     - README, section 5 (214 CPU minutes (12849 s) and 33.7 minutes on 8 cores, CI run of commit 360ceb8, extracted core).

4. Cases of the second reader
=============================

The second reader worked the plan and the specification only. Its cases are
below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 20 38

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - After regulation, power-down opened the divider's vref switch, and the
       divider with the amplifier and window gates followed the output below
       0 V.
     - blocks
     - Both dividers stay on vref, and only the strings are switched.
     - powerdown prints tap_min_mv (567 mV at tt).
   * - R2-2
     - The rows set on extracted transistors are judged on the schematic.
     - blocks
     - Not built yet.
     - Listed in signoff/pending (extracted_rows, drawn_core).
   * - R2-3
     - No bench measured the window trip points.
     - margin
     - Bench window sweeps the output from -1.2 V to -2.0 V and back.
     - Rows window_trip_hi and window_trip_lo, with on and the output fed
       through 1 kOhm: -1456.5 to -1455.5 mV and
       -1746.3 to -1745.5 mV over the four corners.

5. Findings of the review of the repaired macro
===============================================

The macro of release 0.2 part 1 was read and run at tt, ss_cold and ff_cold
by a reviewer who had no part in it, and its sign-off files and documents by
a second reader. Their findings and the repairs are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 38

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-22
     - D2 exceeded the 3.3 V rating in settled regulation, and each enable,
       restart and swap added a burst above it, while the figure spanned the
       whole run.
     - reliability
     - vstress_v is taken over the settled window (the last 20 us), and the
       burst apart (vstress_burst_v, with vstress_burst_us above the settled
       value). The floor of D2's voltage at 10 nA is analysed in KLOVAN
       device stress, section 1. The rail clamp's knee stays (DR-32).
     - Settled vstress_v in steady 3.42, 3.63, 3.48 and 3.37 V (tt,
       ss_cold, ss_hot, ff_cold). Every bench and corner is in KLOVAN device
       stress, section 2. blk_diode gives D2's floor (2.84 V at tt, 3.13 V
       at ss_cold).
   * - DR-23
     - The release from power-down overshot 28 to 35 mV, and a restart after
       20 us of power-down 14 to 23 mV, with no row on either.
     - margin
     - The compensation node is preset to the replica for 2.0 to 4.2 us at
       every rise of en, and the window flag only extends the hold (KLOVAN
       design failures met, section 24).
     - Rows release_overshoot (steady: 28.0, 35.1, 15.2 and 35.1 mV) and
       restart_overshoot (powerdown after 35 us: 15.6, 6.4, 12.2 and
       22.1 mV), 50 mV at every corner (tt, ss_cold, ss_hot, ff_cold).
   * - DR-24
     - n1 rose 0.79 to 0.91 V above the grounded n-wells at every start, and
       the junction peak covered only the last 20 us of steady.
     - risk
     - ibulk1_peak_na covers the whole run. Stage 1 has its own ringed well
       in the drawn core (DR-7).
     - On the extracted core, in startup n1 rises up to 0.90, 0.93, 0.78 and 0.98 V
       above the wells, and the stage-1 junctions carry over 1 uA from
       about 1.5 us after the release until 56, 64, 69 and 37 us, with peaks of
       253, 111, 246 and 373 uA (tt, ss_cold, ss_hot, ff_cold, startup tables of
       the CI run of commit 360ceb8). On the schematic of commit 64d0fc9
       the peaks were 112, 24, 118 and 257 uA. steady peaks at
       159 to 296 uA, from its start with the flying capacitors
       discharged.
   * - DR-25
     - With the clock stopped while a channel is enabled, the rail clamp
       shunts the mirror current (77 to 129 uA) and the compensation node
       winds up.
     - margin, outside the specification
     - A missing-clock detector, once the specification asks for it.
     - Listed in signoff/pending (missing_clock).
   * - DR-26
     - One ss_cold mismatch sample stopped, and the pending row waived all 40
       samples.
     - sign-off
     - Command bench mc reruns a stopped sample in a fresh ngspice process
       with the clock started 157 ns later, at most three times, and prints
       reruns and the drawn delvto of one input device in every attempt.
       The convergence item keeps 'tool:' only for ngspice's retry.
     - Rows vout_mc and vout_mc_sigma on all 40 samples:
       -1616.0 to -1590.1 mV at ss_cold and
       -1615.9 to -1590.2 mV at ss_hot, none of them rerun.
   * - DR-27
     - Every regulating bench began with a release from power-down, the swap
       came before channel A had settled, and the mismatch runs took half of
       the CI.
     - blocks CI
     - mc, swap, loadstep and powerdown start regulating from the corner's settled
       values. mc simulates channel A with the shared blocks and B's output
       as its load for 60 us, and the swap has sel at 10 us.
     - swap's flags before sel and the swap plot in the README. Cost in the
       README, section 5.
   * - DR-28
     - Several claimed figures had no row, so a regression would pass.
     - sign-off
     - Own rows steady_flags, swap_flags_before, powerdown_flags,
       lvlup_unpowered and ea_gain.
     - Those rows at every corner (blk_lvlup.out_unpowered_v
       1.3e-11 to 3.9e-08 V).
   * - DR-29
     - With no resistive load the output took about 300 us to recover from
       an overshoot, because only the divider discharges it.
     - margin, outside the specification
     - The datasheet gives the load range as 1 nF with 400 kOhm to open,
       with the recovery at no load.
     - KLOVAN records outside CI, sections 3 and 5 (overshoot up to 46.9 mV,
       within 2 % after at most 81.3 us, settled after at most 333 us).

6. Findings of the review of the revised plan for DR-22 to DR-29
================================================================

The plan revised for DR-22 to DR-29 was read by one more reviewer. Its
findings and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 38

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-30
     - A 40 us mismatch run could not settle for samples far from the typed
       -1.600 V.
     - blocks
     - mc lasts 60 us and holds each corner's own settled values, chosen by
       SIGNOFF_CORNER.
     - vout_mc and vout_mc_sigma with a value on every sample.
   * - DR-31
     - A second tran in the same deck cannot rescue a stopped run, because
       any ngspice error in its log voids it.
     - blocks
     - mc reruns in a fresh ngspice process with the same header and seed.
     - mc prints the same drawn delvto in every attempt of a sample and
       fails if they differ or if every attempt stops.
   * - DR-32
     - A rail clamp knee lowered by a fixed amount would conduct in
       regulation at the fast and hot corners.
     - blocks
     - The knee stays, and the burst is recorded (DR-22).
     - Rows startup_swap and swap_idle_time at every corner.
   * - DR-33
     - The CI count with the later releases exceeded 200 CPU minutes.
     - blocks CI
     - mc on one channel for 60 us, the swap at 260 us, faults aimed at short
       rows.
     - README, section 5 (214 CPU minutes (12849 s) and 33.7 minutes on 8 cores, CI run of commit 360ceb8, extracted core).
   * - DR-34
     - A restart after 20 to 35 us of power-down began from a discharged
       compensation node with no hold.
     - margin
     - The preset of DR-23.
     - Row restart_overshoot after 35 us at every corner. Restarts after 20
       and 60 us at ss_cold and ff_cold overshot by 3.7 to 25.4 mV (KLOVAN
       records outside CI, section 4).
