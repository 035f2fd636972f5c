.. --------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. --------------------------------------------------------------------------

=========================
KLOVAN design review
=========================

1. Findings of the plan review
==============================

The plan was reviewed before design by readers who had no part in it, and
each finding below was worked as a concrete case by hand. The table gives the
failing case, its severity, the fix now in the design, and the test or run that
covers it in release 0.1. Bench names refer to signoff/klovan.toml, and a
figure named with a run comes from that run on the schematic.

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
     - A fifth level shifter carries on = !pd to the bias, both windows, and
       the string switches. en_a and en_b switch only amplifier and driver.
     - Flags in all three modes: steady (A regulating, B clamped) reads
       (0, 0, 1, 0) at tt, swap reads (1, 0, 0, 0) after the swap and
       (0, 0, 1, 0) before it, powerdown reads (0, 0, 0, 0) with ipd_ua
       0.315 uA at tt. Row window_flags at every corner.
   * - DR-2
     - Runs with only the output set by .ic start with the loop open, and a
       run stopped before it settles reports the start-up transient as the
       offset.
     - blocks
     - Every run starts with the output at -1.600 V and releases pd, so the
       enable path sets the control node. The measurement gives no value when
       the cycle-averaged output moved more than 1 mV in the last 20 us.
     - tests/test_measure.py feeds an unsettled waveform to settled_value and
       every figure built on it, and expects an error. Rows vout_active,
       vout_mc and vout_mc_sigma use it.
   * - DR-3
     - The pump is current-fed, so the plant is R_L C_L with an integrator
       above it, and a transconductor limited by the amplifier's span starves
       start-up at ss_cold.
     - blocks
     - Loop set on the current-fed plant: degenerated input pair (about 4 uS),
       R_z 3.6 MOhm, C_c 5 pF, transconductor of 10 um by 1 um with 10 kOhm
       degeneration and a 1:6 mirror.
     - Row stability (loadstep) at every corner, listed in signoff/pending
       because ss_hot does not settle before the step and ff_cold stopped
       with a convergence failure. Bench blk_pump at ss_cold draws 85 uA
       from vdd33 at ctrl 1.2 V, about 71 uA of series current, against the
       100 uA asked. The amplifier's real span at ss_cold has not been
       measured, so the finding stays open in signoff/pending.
   * - DR-4
     - At enable the amplifier slews from off and winds up its compensation
       node, which costs time and an overshoot that decays slowly.
     - blocks
     - ctrl and the compensation node are held on a replica of the
       transconductor's gate for about 8 us after enable, and two NMOS diodes
       clamp ctrl just past full drive.
     - Bench blk_loop (tt, run before the clock drivers' wells moved to
       vdd33) starts a channel at -1.600 V: start value 0.694 V
       against 0.655 V settled, 46 mV overshoot, settled at -1.606 V within
       100 us. Rows startup and startup_swap at every corner (tt 136 us and
       85 us, ss_hot 109 us and 105 us), both in signoff/pending because
       their ff_cold runs stopped on convergence. The clamp does
       not stop the compensation node from winding up during a start from
       0 V, which gives about 230 mV of overshoot at tt (bench blk_ea);
       this is listed in signoff/pending.
   * - DR-5
     - A stiff clamp at ss_cold needs more pump current to be beaten at a
       swap than the pump gives, so the swap stalls.
     - blocks
     - A 12 MOhm divider injects about 0.1 uA into the idle output, and a
       weak clamp (w = 0.5 um, l = 2 um) holds it.
     - Rows idle (steady) and startup_swap (swap) at every corner; steady at
       tt gives idle_mv 4.9 mV. The planted fault clamp_own_gate (the clamp's
       gate on its own output) moves no row: idle stays at 5.5 to 8.0 mV,
       because the stopped pump's diodes hold the idle output near 0 V. It is
       listed in signoff/pending as a fault not caught. The old output returns to 0 V more slowly than the
       planned 80 us (KLOVAN design failures met, section 9).
   * - DR-6
     - The rail pole was stated without a derivation, and it moves with load
       and corner.
     - margin
     - Crossover kept below a quarter of the rail pole at both loads.
     - Row stability at every corner. No small-signal derivation of the rail
       pole has been run in this release.
   * - DR-7
     - Node n1 rises about one diode drop above the grounded n-wells of D1
       and D2 each period and injects into the substrate, which the models
       do not show.
     - risk
     - Stage 1 drawn in its own well with a substrate-tie ring.
     - steady and startup print the mean and peak junction current of the
       stage-1 devices into their n-wells over the last 20 us (ibulk1_na,
       ibulk1_peak_na), as far as the kit's junction models show it: 0.014 nA
       mean at tt and 6.2 nA mean, 16 nA peak at ss_hot (bench steady). The
       substrate current that the models do not show waits for the drawn
       core, listed in signoff/pending.
   * - DR-8
     - D2 sees about 3.4 V at ss_cold in regulation, above the 3.3 V rating.
     - risk
     - The benches record the largest voltage across a device pair of the
       pump and clamp (vstress_v).
     - steady, startup, swap and powerdown print vstress_v. Steady gives
       3.81 V at tt and 3.92 V at ss_cold, and startup 4.45 V at tt and
       4.37 V at ss_cold, so the excess over 3.3 V is real and is recorded
       for the datasheet.
   * - DR-9
     - The CI budget was counted without the strings, dividers and valid
       bench lengths.
     - blocks CI
     - The CPU cost per simulated microsecond is measured on the macro.
     - README, section 4: 3.76 CPU s per simulated us at ss_cold, and the
       whole CI at 569 CPU minutes and 81 minutes on 8 cores, 4.7 times the
       120 CPU minute budget.

2. Findings of the second review
================================

The second review read the plan and the specification only. Its cases are
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 54

   * - Case
     - Failing case
     - State
     - Fix and coverage
   * - R2-1
     - After regulation, power-down opened the divider's vref switch, and the
       whole divider with the amplifier and window gates followed the output
       below 0 V.
     - fixed
     - Both dividers are tied to vref permanently, and only the strings are
       switched. The powerdown bench starts regulated, raises pd at 20 us,
       and prints vstress_v and the lowest tap voltage after power-down
       (tap_min_mv 463 mV at tt).
   * - R2-2
     - The rows set on extracted transistors (vout_active, ripple, idle) are
       judged on the schematic, and layout coupling into the 2 MOhm tap
       could raise ripple unseen.
     - not built yet
     - From release 0.2, steady runs at every corner on the macro with the
       extracted core in both channels, and those rows are held to it. The
       case is listed in signoff/pending.
   * - R2-3
     - No bench measured the window trip points.
     - fixed
     - Bench window sweeps the output from -1.2 V to -2.0 V and back with
       core, bias and window on transistors. Rows window_trip_hi and
       window_trip_lo hold the mean trip points within 25 mV of -1.450 V and
       -1.750 V at every corner (tt: -1456.6 mV and -1745.5 mV, and within
       1.2 mV of those at ss_cold, ss_hot and ff_cold).
