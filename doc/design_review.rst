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
test or run that covers it. Bench names refer to signoff/klovan.toml. Macro
figures come from the CI run of commit 692dd4d and block figures from runs of
each block bench at tt, ss_cold, ss_hot and ff_cold on commit 99b924d, all on
the schematic.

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
     - Flags in all three modes: steady reads (0, 0, 1, 0), swap reads
       (0, 0, 1, 0) before and (1, 0, 0, 0) after the swap, powerdown reads
       (0, 0, 0, 0). Row window_flags at every corner, powerdown_current at
       tt (0.313 uA).
   * - DR-2
     - Runs with only the output set by .ic start with the loop open, and a
       run stopped before it settles reports the start-up transient as the
       offset.
     - blocks
     - steady, loadstep, swap, powerdown and drift start channel A near its
       final state (output, rail, flying capacitors, compensation node) and
       release pd at 1 us; startup starts at 0 V on purpose. The measurement
       gives no value when the cycle average moved more than 1 mV in the last
       20 us.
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
       ss_cold reaches 2 % in 64.3 us (row startup).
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
     - Stage 1 is to be drawn in its own well with a substrate-tie ring when
       the core is drawn. Nothing is drawn yet.
     - steady and startup print the stage-1 junction current (ibulk1_na,
       ibulk1_peak_na): 0.013 nA mean and 0.046 nA peak at tt, 7.2 nA mean and 18.5 nA peak at ss_hot (steady). The drawn core stands in signoff/pending.
   * - DR-8
     - D2 sees about 3.4 V at ss_cold in regulation, above the 3.3 V rating.
     - risk
     - The benches record the largest voltage across a device pair of the
       pump and clamp (vstress_v).
     - steady gives 3.85, 4.03 and 3.77 V (tt, ss_cold, ss_hot), and startup 3.82, 3.99 and 3.74 V. The
       excess over 3.3 V is recorded for the datasheet.
   * - DR-9
     - The CI budget was counted without the strings, dividers and valid
       bench lengths.
     - blocks CI
     - The CPU cost is measured on the macro and written in the README.
     - README, section 4: 183 CPU minutes and 26.2 minutes, CI run of
       commit f7ba5aa.

2. Findings of the review of the first macro
============================================

The first macro was read and simulated at a design review by a reviewer who
had no part in it. The table below gives its findings with the repairs made.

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
     - blk_ea_dc at the regulating ctrl, rail held at 2.0 V: 69.4, 65.4,
       65.6 and 70.6 dB, input offset under 0.04 mV (tt, ss_cold, ss_hot,
       ff_cold), and 66.4 to 70.4 dB at the crossings. ctrl 0.80 to 0.95 V
       against d1 0.91 to 0.98 V. Runs of commit de0876f (KLOVAN block
       benches at crossed corners). Rows vout_active and vout_mc.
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
     - Row idle; planted fault clamp_own_gate aimed at it (see signoff/pending
       for its state).
   * - DR-14
     - The slow closed-loop pole near the R_z C_c zero left a 21 to 27 us
       tail, so runs did not settle within 100 us at the slow corners.
     - blocks
     - R_z 3.6 MOhm and C_c 3.5 pF with a 16 to 19 uS input pair put the
       zero near a quarter of the crossover. A 0.3 pF capacitor across the
       lower divider cancels the pole of the 2 MOhm tap.
     - steady prints t_settled_us (39.1, 62.6 and 51.8 us at tt, ss_cold and ss_hot, from release). Rows vout_active, vout_mc
       and stability.
   * - DR-15
     - D2 in regulation exceeds the 3.3 V rating, and the start-up added up
       to 4.8 V.
     - reliability
     - The rail clamp keeps the start-up near the regulated stress.
     - vstress_v in steady and startup at every corner (DR-8).
   * - DR-16
     - The whole CI took 569 CPU minutes at a 1 ns step.
     - blocks CI
     - Benches start near their final state and are as long as their figures
       need. Edge-rate capacitors make the Newton divergence at logic
       edges rare, and the step limit is 10 ns.
     - README, section 4: 183 CPU minutes and 26.2 minutes, CI run of
       commit f7ba5aa.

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
     - Row stability at every corner. The step is at 70 us, so the run
       before it can settle at the slow corners.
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
     - swap lasts 300 us with sel at 20 us and prints t_idle_us.
     - Own row swap_idle_time, at most 250 us, which the self-test waits.
   * - DR-21
     - The CI estimate left out runs.
     - blocks CI
     - Every run is counted.
     - README, section 4: 183 CPU minutes and 26.2 minutes, CI run of
       commit f7ba5aa.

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
     - Rows window_trip_hi and window_trip_lo: -1456.5 to -1455.5 mV and
       -1746.3 to -1745.5 mV over the four corners.
