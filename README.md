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
were repaired at the typical and slow corners, and the last whole sign-off
ended SIGNOFF OPEN, so the macro is not signed off. Every figure below comes
from the schematic (transistors with junction areas and estimated wire
loads), not from a drawn layout.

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
| klovan_clkgen | Non-overlapping phases from clk (RC dead time), enables with break-before-make, on = !pd |
| klovan_lvlup | Cross-coupled 1.2 to 3.3 V level shifter, output 0 while vdd12 is absent |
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
clone of commit 4e27e59 on 2026-12-23, with an empty HOME, at tt, ss_cold,
ss_hot and ff_cold. Every figure comes from the schematic. The run ended
SIGNOFF OPEN: everything that failed stands in signoff/pending, and the
macro is not signed off. Four kinds of failure remain. Every macro run at
ff_cold stopped with 'timestep too small' (steady and loadstep at 41.1 us,
startup at 3.8 us, swap at 22.1 us). Four of the 40 mismatch samples stopped
in the same way. The planted fault clamp_own_gate is not caught (section 5).
The rows of later releases have no bench yet. signoff/pending
lists every row that failed in that run with its reason (section 5).

The following table gives each row at the three corners that finished, with
the specification's limit.

| Row | Limit | tt | ss_cold | ss_hot | Unit |
|-----|-------|----|---------|--------|------|
| vout_active (steady) | -1640 to -1560 | -1600.8 | -1600.7 | -1600.9 | mV |
| vout_mc, every sample that finished (19 at ss_cold, 17 at ss_hot) | -1640 to -1560 | | -1611.1 to -1589.9 | -1611.1 to -1590.8 | mV |
| vout_mc_sigma, samples that finished | at most 10 | | 6.2 | 5.7 | mV |
| ripple | at most 10 (stretch 5) | 1.46 | 1.48 | 1.47 | mV |
| idle | at most 20 | 2.54 | 1.82 | 4.29 | mV |
| startup | at most 200 | 53.6 | 64.3 | 62.6 | us |
| startup_swap | at most 200 | 86.8 | 106.2 | 96.0 | us |
| supply_current | at most 100 | 31.5 | | | uA |
| powerdown_current | at most 1 | 0.313 | | | uA |
| function_tt and function (swap) | -1640 to -1560 | -1600.8 | -1600.9 | -1600.9 | mV |
| window_flags | 1 | 1 | 1 | 1 | |
| stability (ring ratio) | at most 0.25 | 0 | 0 | 0 | |
| drift (stretch, tt models at -40, 27 and 105 C) | at most 10 | 0.084 | | | mV |
| window_trip_hi | -1475 to -1425 | -1456.5 | -1456.5 | -1456.4 | mV |
| window_trip_lo | -1775 to -1725 | -1745.5 | -1746.3 | -1745.8 | mV |
| bias_start | at most 10 | 0.25 | 0.25 | 0.70 | us |
| startup_overshoot | at most 50 | 21.8 | 4.7 | 18.2 | mV |
| swap_overshoot | at most 50 | 23.2 | 4.9 | 19.7 | mV |
| swap_idle | at most 20 | 0.68 | 0.28 | 0.29 | mV |
| swap_idle_time | at most 250 | 148.8 | 168.5 | 177.4 | us |

The last six rows are the project's own. bias_start keeps a bias that does
not start from passing, the overshoot rows hold the soft start to 50 mV, and
swap_idle_time gives the wait that the self-test needs after each swap.
window_trip_hi and window_trip_lo met at ff_cold too (-1455.5 and
-1746.2 mV), and bias_start gave 0.13 us there.

The same run printed these figures that no row holds.

| Figure | tt | ss_cold | ss_hot | Unit | Bench |
|--------|----|---------|--------|------|-------|
| Time at which the settling test is first met, from release | 39.1 | 62.6 | 51.8 | us | steady |
| Load-step dip, 4 to 8 uA | 10.4 | 7.5 | 11.5 | mV | loadstep |
| Largest device voltage (vstress_v) in regulation | 3.85 | 4.03 | 3.77 | V | steady |
| Largest device voltage (vstress_v) in start-up | 3.82 | 3.99 | 3.74 | V | startup |
| Stage-1 junction current into the n-wells, mean and peak | 0.013, 0.046 | 0.000, 0.001 | 7.2, 18.5 | nA | steady |
| Lowest tap voltage after power-down | 567 | | | mV | powerdown |

The largest device voltage exceeds the 3.3 V rating of the sg13_hv devices in
regulation at every corner (D2, which blocks n2 from n1), and the datasheet
will give it with its size, corner and duration. The plot below was drawn by
klovan.plot from the typical swap run of the same CI run, which `make swap`
also draws. Channel A regulates, sel rises at 20 us, channel B starts, and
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

The macro holds 286 MOS devices (98 of them in kit standard cells), 122 rhigh
resistors and 13 cap_cmim capacitors, plus 93 estimated wire loads. Each bench
prints ngspice's own analysis time and time-point count (rusage).

The costs below come from the CI run of section 2, on 8 cores with eight runs
at a time, so each run's CPU time includes contention.

| Figure | Value |
|--------|-------|
| Whole macro at ss_cold (steady) | 4.1 CPU s per simulated us, 1076 time points per us |
| Whole CI (.ci/run) | 433 CPU minutes, 61.2 minutes of wall time |
| Longest single run | swap at ss_hot, 1405 s of ngspice analysis time for 300 us |

The CI run of commit 184a0f3, with the same circuit and benches, took 495 CPU
minutes and 73.6 minutes of wall time. Its swap run at ss_hot gave no figures
(KLOVAN design failures met, section 20), and diagnostic runs shared the
cores for its last ten minutes. The project's budget is 200 CPU minutes and
30 minutes on 8 cores, so CI is over it by about 230 CPU minutes, more than
twice, and within CI's hard limit of 120 minutes on 8 cores. The benches
start near their final state and are only as long as their figures need:
steady and each mismatch sample 80 us, startup 220 us, swap 300 us, loadstep
130 us. The step limit is still 1 ns, which gives about 1080 time points per
microsecond whatever the circuit needs. The 40 mismatch runs take about
half of the CPU time. No row, sample count or limit was dropped.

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
clamp_own_gate ties a clamp's gate to its own output and is aimed at row
idle. It stands in signoff/pending as not caught, because idle already has
no value at ff_cold, where steady stops on convergence.

Block benches in benches/blocks/ (blk_ea_dc, blk_rail, blk_drive, blk_ea,
blk_loop, blk_swap and others) are run one at a time outside CI. The plan's
review findings and the runs that cover them are in doc/design_review.rst,
and the design failures met are in doc/failures.rst.
