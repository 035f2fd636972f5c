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
were repaired, and every bench gives its figures at every corner, every
mismatch sample included, two swap runs after a rerun with a later clock. The last whole sign-off ended SIGNOFF OPEN
(section 2), so the macro is not signed off. signoff/pending lists what is
open: the parts of later releases (drawn_core, extracted_rows, layout_fault,
model, model_fault, bist, bist_flow, logic_fault, datasheet, and the rows
model_startup, bist_bench, bist_reset, flow_setup, flow_hold and flow_route
that they carry), series_current (a design-review figure missed after three
recorded attempts), missing_clock (a detector outside the
specification) and convergence (ngspice's retry, with the check that stands
in). Every figure below comes from the schematic (transistors with junction
areas and estimated wire loads), not from a drawn layout.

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
| klovan_ea | PMOS-input amplifier with a self-cascode load, R-C compensation, start hold on the window flag, a preset of 2 to 4 us at every rise of en, and anti-windup clamp |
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
clone of commit 64d0fc9 on 2026-12-24, with an empty HOME, at tt, ss_cold,
ss_hot and ff_cold. Every figure comes from the schematic. That run ended
SIGNOFF OPEN. Every row that the benches of this release hold was met at
every corner it names, and every one of the 40 mismatch samples gave a
value at its first attempt. The swap at ss_hot and ff_cold finished at its
first rerun after ngspice stopped it (KLOVAN design failures met, section
25). Both planted faults were caught (section 5).

The following table gives each row at every corner, with its limit. The
mismatch rows hold 20 fixed-seed samples at each of ss_cold and ss_hot.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Unit |
|-----|-------|----|---------|--------|---------|------|
| vout_active (steady) | -1640 to -1560 | -1600.8 | -1600.7 | -1600.8 | -1600.8 | mV |
| vout_mc, every sample (mc) | -1640 to -1560 | | -1616.0 to -1590.1 | -1615.9 to -1590.2 | | mV |
| vout_mc_sigma | at most 10 | | 7.5 | 7.4 | | mV |
| ripple | at most 10 (stretch 5) | 1.48 | 1.51 | 1.52 | 1.48 | mV |
| idle | at most 20 | 2.54 | 1.82 | 4.29 | 1.54 | mV |
| startup | at most 200 | 53.7 | 64.7 | 63.1 | 50.3 | us |
| startup_swap | at most 200 | 86.9 | 106.2 | 96.2 | 90.7 | us |
| supply_current | at most 100 | 42.1 | | | | uA |
| powerdown_current | at most 1 | 0.315 | | | | uA |
| function_tt and function (swap) | -1640 to -1560 | -1600.8 | -1600.9 | -1600.9 | -1600.8 | mV |
| window_flags | 1 | 1 | 1 | 1 | 1 | |
| stability (ring ratio) | at most 0.25 | 0 | 0 | 0 | 0 | |
| drift (stretch, tt models at -40, 27 and 105 C) | at most 10 | 0.086 | | | | mV |
| window_trip_hi | -1475 to -1425 | -1456.5 | -1456.5 | -1456.5 | -1455.5 | mV |
| window_trip_lo | -1775 to -1725 | -1745.5 | -1746.3 | -1745.7 | -1746.2 | mV |
| bias_start | at most 10 | 0.25 | 0.25 | 0.70 | 0.13 | us |
| startup_overshoot | at most 50 | 21.9 | 4.7 | 18.3 | 25.8 | mV |
| swap_overshoot | at most 50 | 23.3 | 4.9 | 19.8 | 26.3 | mV |
| release_overshoot (steady) | at most 50 | 28.0 | 35.1 | 15.2 | 35.1 | mV |
| restart_overshoot (powerdown, 35 us) | at most 50 | 15.6 | 6.4 | 12.2 | 22.1 | mV |
| swap_idle | at most 20 | 0.54 | 0.22 | 1.38 | 0.74 | mV |
| swap_idle_time | at most 250 | 148.8 | 168.0 | 177.0 | 133.5 | us |
| steady_flags, swap_flags_before, powerdown_flags | 1 | 1 | 1 | 1 | 1 | |
| lvlup_unpowered | -0.1 to 0.1 | 1.3e-09 | 1.3e-11 | 3.9e-08 | 4.7e-09 | V |
| ea_gain | at least 60 | 68.9 | 65.4 | 65.7 | 70.6 | dB |

The rows from window_trip_hi down are the project's own. bias_start keeps a
bias that does not start from passing. The overshoot rows hold the soft
start, a swap, the release from power-down and a restart after 35 us of
power-down to 50 mV, and swap_idle_time gives the wait that the self-test
needs after each swap. The flag rows read the windows in all three modes,
lvlup_unpowered holds every enable at 0 while vdd12 is absent, and ea_gain
keeps the amplifier's gain at its operating point. The supply current rose
from 31.5 to 40.3 uA with the edge-rate capacitors of the clock generator
and level shifters (KLOVAN design failures met, section 21), and to 42.1 uA
with the level shifters' pull-ups (section 22).

The same run printed these figures that no row holds.

| Figure | tt | ss_cold | ss_hot | ff_cold | Unit | Bench |
|--------|----|---------|--------|---------|------|-------|
| Time at which the settling test is first met, from release | 39.1 | 62.1 | 52.6 | 44.4 | us | steady |
| Load-step dip, 4 to 8 uA | 10.4 | 7.2 | 11.5 | 8.4 | mV | loadstep |
| Output after the restart | -1600.9 | -1600.9 | -1601.0 | -1600.8 | mV | powerdown |
| Stage-1 junction current into the n-wells, mean over the settled window | 0.013 | 0 | 7.12 | 0 | nA | steady |
| Stage-1 junction current, peak over the whole run | 112 | 24.5 | 118 | 257 | uA | startup |
| Lowest tap voltage in power-down | 567 | 571 | 564 | 555 | mV | powerdown |

In a start from 0 V, n1 rises up to 0.75 to 0.97 V above the grounded
n-wells of D1 and D2, and their junctions carry over 1 uA from about 1.5 us
after the release until 30 to 66 us, with the peaks above (startup tables of
the same run). In settled regulation the mean stays under 10 nA. The kit
does not model the substrate current that this injects, so stage 1 is to be
drawn in its own well with a substrate-tie ring.

The largest voltage across a device pair of the pump and clamp is taken over
the settled window of regulation (the last 20 us of a run), and apart from it
the burst of the whole run with the time that it stays above the settled
value. The following table gives them at each corner. Every bench and its
analysis are in KLOVAN device stress.

| Figure | tt | ss_cold | ss_hot | ff_cold | Unit | Bench |
|--------|----|---------|--------|---------|------|-------|
| Settled, in regulation | 3.42 | 3.63 | 3.48 | 3.37 | V | steady |
| Burst of a start from 0 V | 3.79 | 4.01 | 3.81 | 3.80 | V | startup |
| Time above the settled value in that start | 5.1 | 2.8 | 2.7 | 4.4 | us | startup |
| Burst of a restart after 35 us of power-down | 3.79 | 4.03 | 3.81 | 3.81 | V | powerdown |
| Burst of the new channel in a swap | 3.79 | 4.02 | 3.82 | 3.81 | V | swap |

The settled figure is D2's, which blocks n2 from n1, and it exceeds the
3.3 V rating of the SG13G2 Process Specification, section 2.5, at
every corner, by 0.07 V at ff_cold to 0.33 V at ss_cold. D2's floor at 10 nA is 2.84 V at tt and 3.13 V at
ss_cold (bench blk_diode), below the rating. The two diode drops rise with
the pump current, and the ripple of the flying capacitors adds about 0.2 V,
which takes the rest of the margin at ss_cold. Wider diodes lower only the
part that rises with current (KLOVAN device stress, section 1). The datasheet
will give the excess with its size, corner and duration.

The plot below was drawn by klovan.plot in a run of `make swap` on a fresh
clone of commit 64d0fc9. Channel A regulates from the first time
point, sel rises at 10 us, channel B starts, and channel A's output returns
to 0 V through its clamp and load. The band marks -1.600 V within 40 mV.

![Cycle-averaged outputs in the typical swap bench](doc/swap_tt.png)

## 3. Set-up

Two commands do all the set-up on a fresh machine of the kind that CI runs on
(ngspice, the IHP SG13G2 kit under PDK_ROOT and signoff on the path). Both
first install the Python packages that the project imports (numpy, scipy,
pytest and matplotlib, listed in requirements.txt) into the python3 that
runs them, Debian's own Python included. The first runs the typical swap
bench and writes a plot of both outputs to doc/swap_tt.png. The second
passes the tests: pytest on the measurement code, then the whole sign-off.

```
make swap
make test
```

On a fresh clone with an empty HOME, on 8 cores, `make swap` took 7.5 minutes
of wall time to its plot (453 CPU s) and `make test` 24.7 minutes as part of
.ci/run (170 CPU minutes). `make test` ends with SIGNOFF OPEN and exit status
0 while rows stand in signoff/pending, and fails on SIGNOFF FAIL. `make`
alone lists the targets, and
`make bench BENCH=mc CORNER=ss_cold SAMPLES=20` runs one bench at one corner
(with no mismatch samples unless SAMPLES is given).

CI runs .ci/run, which installs what it uses and then runs `make test`.

`signoff` is a tool that the project needs. It judges the benches against the
locked limits and prints a verdict as its last line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, with its reason.

## 4. Simulation cost

The macro holds 290 MOS devices (88 of them in kit standard cells), 123 rhigh
resistors and 47 cap_cmim capacitors, plus 97 estimated wire loads, as
counted in design/ for the CI run of section 2. Each bench prints ngspice's
own analysis time and time-point count (rusage).

The macro benches run at a 10 ns step limit with a 1 ns first step (tran 1n
... 0 10n). mc, swap, loadstep and powerdown start regulating, with 232 nodes held at
the corner's settled values while ngspice solves the operating point
(benches/start.toml, written by `make start-values` from bench settle). mc
simulates channel A with the clock generator, the level shifters and the
bias, and B's output as its load, for 60 us. The costs below come from the
CI run of section 2, on 8 cores with up to eight runs at a time, so each
run's CPU time includes contention.

| Figure | Value |
|--------|-------|
| Whole CI (.ci/run) | 170 CPU minutes (10223 s), 24.7 minutes of wall time |
| One mismatch sample at ss_cold (mc, 60 us, channel A with the shared blocks) | 81.0 s of ngspice analysis time (sample 1) |
| One steady run at ss_cold (80 us, whole macro, release from power-down) | 163.2 s of ngspice analysis time, 2.0 CPU s per simulated us |
| Longest single run | swap at ss_cold, 496 s of ngspice analysis time for 260 us |
| Longest bench at one corner | swap at ff_cold, 232 s to the stop at 132.8 us and 453 s for its rerun |
| Analysis time by bench | mc 3270 s (40 runs), swap 2198 s (6 runs, 2 of them stopped), startup 1593 s, loadstep 674 s, steady 640 s, powerdown 628 s, the fault clamp_own_gate 558 s (4 steady runs), drift 424 s |
| `make swap` on a fresh clone of commit 64d0fc9, empty HOME | 7.5 minutes of wall time to its plot (453 CPU s) |

The project's budget is 200 CPU minutes and 30 minutes on 8 cores, and this
run was within both, with 15 % and 18 % to spare. The run before it, of
commit af95ea6, whose load-step bench still released pd at 1 us and lasted
130 us, took 204 CPU minutes (12251 s) and 29.7 minutes, 2 % over the CPU
budget. The 90 us load step, started regulating, saved 666 s of analysis
time (674 s against 1340 s), and the rest of the difference came from the
machine: the same swap run at tt took 484 s in one run and 590 s in the
other, and runs of the same work in release 0.2 part 1 took 183 to 236 CPU
minutes. The budget is therefore met with a margin of 15 % on a machine as
fast as in this run, and would be missed on one 18 % slower. The levers
used are the benches that start regulating from the settled values (mc at
81 s a sample against 163 s for a steady run, swap 260 us with sel at
10 us, loadstep 90 us, powerdown 110 us), mc on one channel, and the faults
aimed at the 80 us steady bench and the window bench. The reruns of the
swap cost 276 s of analysis time. A longer step limit saves nothing at
ss_cold (KLOVAN design failures met, section 21). No row, sample count or
limit was dropped. A second clean-clone run, of commit 5218a84, which
changed only documents after commit 64d0fc9, ended SIGNOFF OPEN in the same
way in 167 CPU minutes (10021 s) and 24.2 minutes, and a third, of commit
a9100fc, which moved the power-down pulse search of powerdown and the
records into one function, in 189 CPU minutes (11351 s) and 27.3 minutes on
the same work, so the margin shrank to 5 % on that slower pass.

The block benches at the crossed corners (`make crossings`) and the
light-load and restart records (`make records`) are not part of CI. The 70
crossing runs took 4072 CPU s (KLOVAN block benches at crossed corners,
section 2), and the 12 records 7271 CPU s (KLOVAN records outside CI,
section 1).

## 5. Verification

The measurement code in klovan/ (cycle average, settling, ripple, ring ratio,
supply current, largest device voltage and its burst, overshoot, time to
enter a band), the bench scripts in klovan/post.py and the command benches in
klovan/bench.py are tested by pytest (277 tests) on waveforms
with known answers, which tests/make_cases.py writes into tests/cases/, and
with a stand-in ngspice for the reruns of mc. Bench events (release, swap,
load step, power-down) are found in the saved inputs, so no bench time is
typed twice. A missing column, missing file, garbled line or missing event
makes a script fail, and an unsettled waveform gives no value.

Two circuit faults are planted by patches in tests/faults/. window_port_order
swaps the thresholds of a window and is caught by row window_trip_hi.
clamp_own_gate ties a clamp's gate to its own output, which leaves the idle
output open and loads the active output, and is caught by row idle. Both
were caught in the CI run of section 2 (window_trip_hi -1751.6 to -1750.2 mV against -1475 to -1425 mV, idle 36.0 to 37.8 mV against at most 20 mV, at every corner).

Block benches in benches/blocks/ (blk_ea_dc, blk_rail, blk_drive, blk_ea,
blk_loop, blk_swap, blk_diode and others) run one at a time, or at the
crossed corners of the specification's ranges by `make crossings`. blk_bias,
blk_lvlup and blk_ea_dc also run in CI for their rows. All 70 crossing runs
finished, and every figure with a limit was met except the series current at
ss_cold, which stands in signoff/pending (KLOVAN block benches at crossed
corners). The plan's review findings and the runs that cover them are in the
KLOVAN design review, the design failures met in KLOVAN design failures met,
the device stress in KLOVAN device stress, and the light loads and restarts
in KLOVAN records outside CI, all in doc/.
