<!-- ----------------------------------------------------------------------------
  README.md: KLOVAN dual regulated negative gate bias macro
----------------------------------------------------------------------------- -->

# KLOVAN

KLOVAN is an open hard macro for IHP SG13G2 that gives the -1.600 V gate bias
of two external GaAs pHEMT LNAs. It holds two identical channels. The selected
channel regulates its output at -1.600 V with a current-fed two-stage negative
Dickson pump, and the idle channel's output is held at 0 V by a PMOS switch to
ground whose gate is the active channel's negative output (the cross-coupled
output clamp). A window comparator on each output reports whether that output
lies within 150 mV of -1.600 V, so a tester can check the regulated and the
clamped state in one pass.

Release 0.2 is being built on the schematic. The loop, start-up and clamp
were repaired at the typical and slow corners, and every nominal run
converges at every corner, ff_cold included. The last whole sign-off ended
SIGNOFF OPEN, with one of the 40 mismatch samples stopped by ngspice and the
parts of later releases open (section 2), so the macro is not signed off.
Every figure below comes from the schematic (transistors with junction areas
and estimated wire loads), not from a drawn layout.

## 1. Block diagram

The diagram shows channel A in full. Channel B is the same, with its clamp
gate on out_a.

```
 clk ---+                          vdd33
 pd  ---+-> clkgen --ph1,ph2-----> lvlup x2 --ph1_h,ph2_h-----------------+
 sel ---+   (1.2 V)  en_a,en_b --> lvlup x2 --en_a_h,en_b_h---------+     |
                     on (= !pd) -> lvlup    --on_h: bias, strings, windows |
                                                                    v     v
 vref --+--> core_a: string --ref06,thr_hi,thr_lo--> window_a --> win_a_hi, win_a_lo
        |            divider ---tap------------------> ea_a --ctrl--> drv_a: gm, 1:6 mirror,
        |                                 window_a --hold--> ea_a     rail, clamp, drivers
        |            Dickson: 2 cap_cmim, 3 diode PMOS <--c1,c2------/
        |            clamp PMOS to vss, gate = out_b
        |            out_a -------------------------------------------------------> out_a
        +--> core_b (the same, clamp gate = out_a) ------------------------------> out_b
```

The blocks are one file each in design/. klovan_channel and klovan_top only
join them.

| Block | Function |
|-------|----------|
| klovan_clkgen | Non-overlapping phases from clk (RC dead time), enables with break-before-make, on = !pd, 100 fF edge-rate capacitor on each logic node |
| klovan_lvlup | Cross-coupled 1.2 to 3.3 V level shifter, 150 fF on each latch node, weak always-on pull-up on outb so that the output is 0 while vdd12 is absent |
| klovan_bias | Beta-multiplier bias, four 1 uA sinks, off in power-down |
| klovan_ea | PMOS-input amplifier with a self-cascode load, R-C compensation, start hold on the window flag and anti-windup clamp |
| klovan_drv | Transconductor, 1:6 PMOS mirror as series device, start replica, rail capacitor and clamp, clock drivers |
| klovan_core | Dickson stages, output clamp, 14-unit divider on vref with a 0.3 pF lead capacitor, 38-unit switched string |
| klovan_window | Two comparators on the tap, outputs shifted down to 1.2 V, held at 0 when off, hi also on the 3.3 V side as the start hold |

Two block ports differ from the plan. klovan_window has an output hold, its
hi flag on the 3.3 V side, and klovan_ea has the matching input hold, which
keeps the compensation node on the start replica while the output lies
outside the window. The plan releases the start hold on the output nearing
its target, and the window's comparator already makes that decision.

The macro's pins are given in the following table.

| Pin | Direction | Function |
|-----|-----------|----------|
| vdd33, vdd12, vss | supply | 3.3 V analog, 1.2 V logic, ground |
| vref | input | 1.200 V reference |
| clk | input | 1.5 MHz pump clock, 1.2 V logic |
| pd | input | power-down, active high |
| sel | input | 0 selects channel A, 1 selects channel B |
| out_a, out_b | output | gate bias outputs |
| win_a_hi, win_a_lo, win_b_hi, win_b_lo | output | window flags, 1.2 V logic |

## 2. Results

The figures below come from the whole sign-off that .ci/run made on a clean
clone of commit f7ba5aa on 2026-12-23, with an empty HOME, at tt, ss_cold,
ss_hot and ff_cold. Every figure comes from the schematic. That run ended
SIGNOFF OPEN. Every row was met at every corner it names, ff_cold included,
except vout_mc and vout_mc_sigma, where ss_cold sample 16 stopped with
'timestep too small' at 70.8 us and gave no value. Both planted faults were
caught. The stop comes from the way ngspice 45 retries a rejected time point
(KLOVAN design failures met, section 21), and the two rows stand in
signoff/pending with a reason that says so. The macro is not signed off.

The following table gives each row at every corner, with the
specification's limit.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Unit |
|-----|-------|----|---------|--------|---------|------|
| vout_active (steady) | -1640 to -1560 | -1600.8 | -1600.7 | -1600.9 | -1600.8 | mV |
| vout_mc, every sample that finished (19 at ss_cold, 20 at ss_hot) | -1640 to -1560 | | -1614.3 to -1591.2 | -1614.2 to -1591.4 | | mV |
| vout_mc_sigma, samples that finished | at most 10 | | 6.0 | 6.2 | | mV |
| ripple | at most 10 (stretch 5) | 1.48 | 1.52 | 1.52 | 1.48 | mV |
| idle | at most 20 | 2.54 | 1.82 | 4.29 | 1.54 | mV |
| startup | at most 200 | 53.7 | 64.7 | 63.1 | 50.3 | us |
| startup_swap | at most 200 | 87.1 | 106.7 | 96.8 | 89.6 | us |
| supply_current | at most 100 | 42.1 | | | | uA |
| powerdown_current | at most 1 | 0.313 | | | | uA |
| function_tt and function (swap) | -1640 to -1560 | -1600.8 | -1600.9 | -1600.8 | -1600.8 | mV |
| window_flags | 1 | 1 | 1 | 1 | 1 | |
| stability (ring ratio) | at most 0.25 | 0 | 0 | 0 | 0 | |
| drift (stretch, tt models at -40, 27 and 105 C) | at most 10 | 0.085 | | | | mV |
| window_trip_hi | -1475 to -1425 | -1456.5 | -1456.5 | -1456.4 | -1455.5 | mV |
| window_trip_lo | -1775 to -1725 | -1745.5 | -1746.3 | -1745.8 | -1746.2 | mV |
| bias_start | at most 10 | 0.25 | 0.25 | 0.70 | 0.13 | us |
| startup_overshoot | at most 50 | 21.9 | 4.7 | 18.3 | 25.8 | mV |
| swap_overshoot | at most 50 | 23.3 | 4.9 | 19.8 | 26.1 | mV |
| swap_idle | at most 20 | 0.70 | 0.30 | 0.30 | 0.80 | mV |
| swap_idle_time | at most 250 | 148.9 | 168.7 | 177.7 | 132.3 | us |

The last six rows are the project's own. bias_start keeps a bias that does
not start from passing, the overshoot rows hold the soft start to 50 mV, and
swap_idle_time gives the wait that the self-test needs after each swap. The
supply current rose from 31.5 to 40.3 uA with the
edge-rate capacitors of the clock generator and level shifters (KLOVAN design
failures met, section 21), and to 42.1 uA with the level shifters' pull-ups
(section 22).

The same run printed these figures that no row holds.

| Figure | tt | ss_cold | ss_hot | Unit | Bench |
|--------|----|---------|--------|------|-------|
| Time at which the settling test is first met, from release | 39.1 | 61.9 | 52.5 | us | steady |
| Load-step dip, 4 to 8 uA | 10.4 | 7.5 | 11.6 | mV | loadstep |
| Largest device voltage (vstress_v) in regulation | 3.82 | 4.05 | 3.81 | V | steady |
| Largest device voltage (vstress_v) in start-up | 3.79 | 3.98 | 3.80 | V | startup |
| Stage-1 junction current into the n-wells, mean and peak | 0.013, 0.045 | 0.000, 0.001 | 7.1, 18.6 | nA | steady |
| Lowest tap voltage after power-down | 567 | | | mV | powerdown |

The largest device voltage exceeds the 3.3 V rating of the sg13_hv devices in
regulation at every corner (D2, which blocks n2 from n1), and the datasheet
will give it with its size, corner and duration. The plot below was drawn by
klovan.plot in a run of `make swap` on a fresh clone of commit f7ba5aa. Channel A regulates, sel rises at 20 us, channel B starts, and
channel A's output returns to 0 V through its clamp and load.

![Cycle-averaged outputs in the typical swap bench](doc/swap_tt.png)

## 3. Set-up

Two commands do all the set-up on a fresh machine of the kind that CI runs on
(ngspice, the IHP SG13G2 kit under PDK_ROOT and signoff on the path). The first
runs the typical swap bench and writes a plot of both outputs to
doc/swap_tt.png. The second passes the tests: pytest on the measurement code,
then the whole sign-off.

```
make swap
make test
```

CI runs .ci/run, which installs what it uses and then runs `make test`.

`signoff` is a tool that the project needs. It judges the benches against the
locked limits and prints a verdict as its last line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, with its reason.

## 4. Simulation cost

The macro holds 278 MOS devices (88 of them in kit standard cells), 121 rhigh
resistors and 45 cap_cmim capacitors, plus 91 estimated wire loads, as
counted in the netlist of the CI run of section 2. Each bench prints
ngspice's own analysis time and time-point count (rusage).

The costs below come from that CI run, on 8 cores with eight runs at a time,
so each run's CPU time includes contention. The macro benches run at a 10 ns
step limit with a 1 ns first step (tran 1n ... 0 10n).

| Figure | Value |
|--------|-------|
| Whole macro at ss_cold (steady) | 1.7 CPU s per simulated us (136 s of analysis time for 80 us) |
| Whole CI (.ci/run) | 183 CPU minutes (10973 s), 26.2 minutes of wall time |
| Longest single run | swap at ss_cold, 482 s of ngspice analysis time for 300 us |
| `make swap` on a fresh clone of commit f7ba5aa, empty HOME | 8.6 minutes of wall time to its plot (518 CPU s), against 24.6 minutes at the 1 ns step limit |

The project's budget is 200 CPU minutes and 30 minutes on 8 cores, and the
run was within both, but the two later runs below were not, so the budget
is not met on every run. A second clean-clone run, of commit a3ef471, which
changed only documents, an hour later on the same machine, ended the same way
(SIGNOFF OPEN, the same sample stopped) with the same number of time points
in each of its 58 ngspice runs, but took 236 CPU minutes (14180 s) and 33.5
minutes, 18 % and 12 % over the budget. The swap at ss_cold took 633 s
against 482 s. A third run, of commit 2da7501 (documents only again), took
234 CPU minutes (14028 s) and 33.2 minutes, with the same verdict and the
same time points. The work was the same, so the machine ran slower, and the
budget holds only with a margin of 8 % on a machine as fast as in the first
run. A longer step limit does not help at ss_cold: at 20 ns a 40 us run of a
mismatch sample cost 71 CPU s, against 68 to 84 s at 10 ns (KLOVAN design
failures met, section 21). The CI run of commit 4e27e59, at a 1 ns step limit,
took 433 CPU minutes and 61.2 minutes (4.1 CPU s per us at ss_cold). The
step limit went first to 20 ns, which stopped at ff_cold when a window flag
switched, and then to 10 ns (KLOVAN design failures met, section 21). A 5 ns
limit cost 20 % more CPU time in the same section's runs. The benches start
near their final state and are only as long as their figures need: steady
and each mismatch sample 80 us, startup 220 us, swap 300 us, loadstep
130 us. No row, sample count or limit was dropped.

The block benches at the crossed corners (`make crossings`) are not part of
CI. Their 70 runs took 4072 CPU s (KLOVAN block benches at crossed corners,
section 2).

## 5. Verification

The measurement code in klovan/ (cycle average, settling, ripple, ring ratio,
supply current, largest device voltage, overshoot, time to enter a band) and
the bench scripts in klovan/post.py are tested by pytest (158 tests) on
waveforms with known answers, which tests/make_cases.py writes into
tests/cases/. Bench events (release, swap, load step, power-down) are found
in the saved inputs, so no bench time is typed twice. A missing column,
missing file, garbled line or missing event makes a script fail, and an
unsettled waveform gives no value.

Two circuit faults are planted by patches in tests/faults/. window_port_order
swaps the thresholds of a window and is caught by row window_trip_hi.
clamp_own_gate ties a clamp's gate to its own output and is caught by row
idle. Both were caught in the CI run of section 2 (window_trip_hi -1751.5
to -1750.3 mV against -1475 to -1425 mV, idle 36.0 to 37.8 mV against at
most 20 mV, at every corner).

Block benches in benches/blocks/ (blk_ea_dc, blk_rail, blk_drive, blk_ea,
blk_loop, blk_swap and others) run outside CI, one at a time or at the
crossed corners of the specification's ranges by `make crossings`. All 70
crossing runs finished, and every figure with a limit was met except the
series current at ss_cold, which stands in signoff/pending (KLOVAN block
benches at crossed corners). The plan's review findings and the runs that
cover them are in the KLOVAN design review, and the design failures met in
KLOVAN design failures met, both in doc/.
