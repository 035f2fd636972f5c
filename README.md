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

Release 0.2 is complete in its three parts. The loop, start-up and clamp
were repaired, every bench gives its figures at every corner and mismatch
sample, and one channel's pump core is drawn (section 3). Every macro bench
simulates the extracted core in both channels, and the other blocks as
schematics (transistors with junction areas). Release 0.3 adds a
real-number SystemVerilog model of one channel, fitted at each corner from
block runs in the same bench, which agrees with the transistors on
start-up time within 5.5 % (section 4). The last whole sign-off ended
SIGNOFF FAIL on the faults check (section 2), and the macro is not signed
off. signoff/pending lists what is open: the rest of release 0.3 (bist,
bist_flow, logic_fault, datasheet, and the rows bist_bench, bist_reset,
flow_setup, flow_hold and flow_route that they carry), series_current (a
design-review figure missed after three recorded attempts), missing_clock
(a detector outside the specification), convergence (ngspice's retry, with
the check that stands in) and ci_budget: that run took 255 CPU minutes and
39.2 minutes on 8 cores, against the project's 200 CPU minutes and 30
minutes (section 6).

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
| klovan_core | Dickson stages, output clamp, 14-unit divider on vref with a 0.3 pF lead capacitor, 38-unit switched string; drawn (section 3) |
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

The self-test sequencer klovan_bist (rtl/klovan_bist.sv) adds the pins in
the following table. During a test it drives the macro's pd and sel, and
outside a test it passes pd_in and sel_in to them.

| Pin | Direction | Function |
|-----|-----------|----------|
| rst_n | input | sequencer reset, active low, asynchronous |
| bist_start | input | self-test request, rising edge |
| pd_in, sel_in | input | the chip's power-down and select |
| bist_busy | output | 1 while a test runs |
| bist_done | output | 1 from the end of a test until the next request |
| bist_pass_a, bist_pass_b | output | each channel's result, valid with bist_done |

## 2. Results

The figures below come from the whole sign-off that .ci/run made on a clean
clone of commit 360ceb8 on 2026-12-24, with an empty HOME, at tt, ss_cold,
ss_hot and ff_cold. Every macro figure comes from the extracted core in both
channels, with the other blocks as schematics. The run ended SIGNOFF OPEN.
Every row that the benches of this release hold was met at every corner it
names, and every run, each of the 40 mismatch samples included, gave its
figures at the first attempt. All three planted faults were caught
(section 7).

The clean-clone run of commit 83772ec, which added the model, gave every
one of these figures again, equal to the last digit, and met the rows
model_startup and model_vout at every corner (section 4). It ended
SIGNOFF FAIL, because the model fault ea_pair_unequal stopped the model
bench at three corners instead of failing model_vout there (KLOVAN channel
model, section 3). Commit a490f88 mends the fit, and the model bench on a
patched copy then gave model_vout -354 to -714 mV at the four corners. No
clean-clone run of commit a490f88 was seen.

The following table gives each row at every corner, with its limit. The
mismatch rows hold 20 fixed-seed samples at each of ss_cold and ss_hot.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Unit |
|-----|-------|----|---------|--------|---------|------|
| vout_active (steady) | -1640 to -1560 | -1600.9 | -1600.9 | -1601.0 | -1600.9 | mV |
| vout_mc, every sample (mc) | -1640 to -1560 | | -1611.6 to -1585.9 | -1611.5 to -1585.9 | | mV |
| vout_mc_sigma | at most 10 | | 7.3 | 7.3 | | mV |
| ripple | at most 10 (stretch 5) | 1.48 | 1.51 | 1.51 | 1.48 | mV |
| idle | at most 20 | 2.53 | 1.81 | 4.28 | 1.53 | mV |
| startup | at most 200 | 52.8 | 62.8 | 61.5 | 49.9 | us |
| startup_swap | at most 200 | 85.4 | 102.5 | 93.5 | 90.0 | us |
| supply_current | at most 100 | 40.1 |  |  |  | uA |
| powerdown_current | at most 1 | 0.315 |  |  |  | uA |
| function_tt and function (swap) | -1640 to -1560 | -1600.9 | -1601.2 | -1601.0 | -1600.9 | mV |
| window_flags | 1 | 1 | 1 | 1 | 1 |  |
| stability (ring ratio) | at most 0.25 | 0 | 0 | 0 | 0 |  |
| drift (stretch, tt models at -40, 27 and 105 C) | at most 10 | 0.093 |  |  |  | mV |
| window_trip_hi | -1475 to -1425 | -1456.5 | -1456.6 | -1456.4 | -1455.5 | mV |
| window_trip_lo | -1775 to -1725 | -1745.5 | -1746.3 | -1745.7 | -1746.2 | mV |
| bias_start | at most 10 | 0.25 | 0.25 | 0.70 | 0.13 | us |
| startup_overshoot | at most 50 | 23.5 | 6.2 | 20.5 | 26.7 | mV |
| swap_overshoot | at most 50 | 25.0 | 6.5 | 21.9 | 27.1 | mV |
| release_overshoot (steady) | at most 50 | 29.5 | 37.6 | 17.4 | 35.6 | mV |
| restart_overshoot (powerdown, 35 us) | at most 50 | 17.4 | 7.6 | 14.5 | 22.9 | mV |
| swap_idle | at most 20 | 0.54 | 0.14 | 1.23 | 0.73 | mV |
| swap_idle_time | at most 250 | 147.5 | 164.8 | 174.9 | 132.9 | us |
| steady_flags, swap_flags_before, powerdown_flags | 1 | 1 | 1 | 1 | 1 | |
| lvlup_unpowered | -0.1 to 0.1 | 1.3e-09 | 1.3e-11 | 3.9e-08 | 4.7e-09 | V |
| ea_gain | at least 60 | 68.9 | 66.6 | 65.7 | 70.6 | dB |

The rows from window_trip_hi down are the project's own. bias_start keeps a
bias that does not start from passing. The overshoot rows hold the soft
start, a swap, the release from power-down and a restart after 35 us of
power-down to 50 mV, and swap_idle_time gives the wait that the self-test
needs after each swap. The flag rows read the windows in all three modes,
lvlup_unpowered holds every enable at 0 while vdd12 is absent, and ea_gain
keeps the amplifier's gain at its operating point. The supply current rose
from 31.5 to 40.3 uA with the edge-rate capacitors of the clock generator
and level shifters (KLOVAN design failures met, section 21), and to 42.1 uA
with the level shifters' pull-ups (section 22), on the schematic.

The three rows that the specification holds on extracted transistors are
compared below with the schematic, whose figures come from the CI run of
commit 64d0fc9 (release 0.2 part 2, with the estimated wire loads). Each
cell gives the extracted figure of this run first.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Unit |
|-----|-------|----|---------|--------|---------|------|
| vout_active, extracted / schematic | -1640 to -1560 | -1600.9 / -1600.8 | -1600.9 / -1600.7 | -1601.0 / -1600.8 | -1600.9 / -1600.8 | mV |
| ripple, extracted / schematic | at most 10 | 1.48 / 1.48 | 1.51 / 1.51 | 1.51 / 1.52 | 1.48 / 1.48 | mV |
| idle, extracted / schematic | at most 20 | 2.53 / 2.54 | 1.81 / 1.82 | 4.28 / 4.29 | 1.53 / 1.54 | mV |

The same run printed these figures that no row holds.

| Figure | tt | ss_cold | ss_hot | ff_cold | Unit | Bench |
|--------|----|---------|--------|---------|------|-------|
| Time at which the settling test is first met, from release | 41.0 | 62.1 | 56.5 | 45.1 | us | steady |
| Load-step dip, 4 to 8 uA | 10.8 | 8.0 | 12.1 | 8.5 | mV | loadstep |
| Output after the restart | -1601.0 | -1601.4 | not settled | -1600.9 | mV | powerdown |
| Stage-1 junction current into the n-wells, mean over the settled window | 0.022 | 0 | 9.24 | 0 | nA | steady |
| Stage-1 junction current, peak over the whole run | 253 | 111 | 246 | 373 | uA | startup |
| Lowest tap voltage in power-down | 566 | 569 | 563 | 554 | mV | powerdown |

At ss_hot the restarted output still moved 1.1 mV in the last 20 us of the
110 us powerdown bench, against the 1 mV of the settling test, so that run
gives no output after the restart. No row reads that figure, and
restart_overshoot is met there.

In a start from 0 V, n1 rises up to 0.78 to 0.98 V above the grounded
n-wells of D1 and D2, and their junctions carry over 1 uA from about 1.5 us
after the release until 37 to 69 us, with the peaks above (startup tables of
the same run). In settled regulation the mean stays under 10 nA. The kit
does not model the substrate current that this injects, so stage 1 is drawn
in its own n-well inside a substrate-tie ring (KLOVAN core layout, section 2).

The largest voltage across a device pair of the pump and clamp is taken over
the settled window of regulation (the last 20 us of a run), and apart from it
the burst of the whole run with the time that it stays above the settled
value. The following table gives them at each corner. Every bench and its
analysis are in KLOVAN device stress.

| Figure | tt | ss_cold | ss_hot | ff_cold | Unit | Bench |
|--------|----|---------|--------|---------|------|-------|
| Settled, in regulation | 3.46 | 3.65 | 3.46 | 3.44 | V | steady |
| Burst of a start from 0 V | 3.89 | 4.05 | 3.80 | 3.89 | V | startup |
| Time above the settled value in that start | 3.3 | 2.7 | 4.1 | 4.0 | us | startup |
| Burst of a restart after 35 us of power-down | 3.89 | 4.08 | 3.80 | 3.88 | V | powerdown |
| Burst of the new channel in a swap | 3.91 | 4.02 | 3.81 | 3.88 | V | swap |

The settled figure is D2's, which blocks n2 from n1, and it exceeds the
3.3 V rating of the SG13G2 Process Specification, section 2.5, at
every corner, by 0.14 V at ff_cold to 0.36 V at ss_cold. D2's floor at 10 nA is 2.84 V at tt and 3.13 V at
ss_cold (bench blk_diode), below the rating. The two diode drops rise with
the pump current, and the ripple of the flying capacitors adds about 0.2 V,
which takes the rest of the margin at ss_cold. Wider diodes lower only the
part that rises with current (KLOVAN device stress, section 1). The datasheet
will give the excess with its size, corner and duration.

The plot below was drawn by klovan.plot in a run of `make swap` on a fresh
clone of commit 360ceb8, on the extracted core. Channel A regulates from the first time
point, sel rises at 10 us, channel B starts, and channel A's output returns
to 0 V through its clamp and load. The band marks -1.600 V within 40 mV.

![Cycle-averaged outputs in the typical swap bench](doc/swap_tt.png)

## 3. Drawn core

klovan_core, one channel's pump with its clamp, divider, string and vref
switch, is drawn by layout/klovan_core.py, a klayout.db script that places
the kit's PCells and draws every wire, well tap and ring. `make layout`
writes build/gds/klovan_core.gds, which is never committed. The floorplan,
the common-centroid order of the divider and the string, and the ring
around stage 1 are described in KLOVAN core layout (doc/layout.rst).

![Layout of klovan_core](doc/layout_core.png)

signoff/klovan_core.toml signs the core off as a block of kind analog at
the four corners. In the CI run of section 2 it ended SIGNOFF PASS: the
kit's KLayout deck found no error (density and antenna rules are not run
on a block), LVS matched design/klovan_core.sp, and both rows were met.
The following table gives the core's figures from that run.

| Figure | Value |
|--------|-------|
| Area (bounding box, klovan_core.area_um2) | 133 184 um2 |
| Wiring capacitance that Magic extracts (klovan_core.wiring_fF) | 2604.7 fF |
| Capacitance from c1, c2, n1 and n2 to tap, ref06, thr_hi, thr_lo and every inner divider and string net | 0 aF |

Magic finds no capacitance between the pump nodes and the divider or string
nets, because the nearest divider unit lies 41 um from C2's plates and the
string's lowest track 60 um above the capacitors. The row core_coupling
holds the figure to 100 aF.

The row core_error is the project's own. Bench core holds the output at
-1.600 V through 1 kOhm with the rated load, drives c1 and c2 with two
clock phases at a 2.3 V rail through 1 kOhm and 5 ns edges, and gives the
output that would null the tap against ref06, less -1.600 V. The output
budget of KLOVAN architecture, section 4.1, allows 4 mV of systematic
error, 1 mV of it for the amplifier's finite gain, so the core's share
(divider and string ratios as drawn, the vref switch, the 100 ohm vref
source and clock charge coupled into the taps) is held to 3 mV. The
following table gives the extracted core's figures at each corner. The
window trip levels are the outputs at which the tap equals thr_hi and
thr_lo.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Unit |
|--------|-------|----|---------|--------|---------|------|
| core_error (err_mv) | -3 to 3 | -1.055 | -1.439 | -1.157 | -0.8898 | mV |
| Output at the hi trip (trip_hi_mv) | | -1453.7 | -1454.1 | -1453.8 | -1453.6 | mV |
| Output at the lo trip (trip_lo_mv) | | -1748.4 | -1748.8 | -1748.5 | -1748.2 | mV |
| Tap ripple, peak to peak (tap_ripple_mv) | | 1.863 | 0.7422 | 1.944 | 1.981 | mV |

The macro benches simulate the extracted core through
build/extracted/klovan_core.reduced.spice (`make netlist`): Magic's netlist
with the parallel fingers of each transistor merged into one device of the
same total width, finger count and junction areas, and the 388
capacitors under 0.1 fF dropped (24.1 fF of 2604.7 fF).
signoff checks that this netlist matches the schematic and holds at least
half of Magic's capacitance. Bench core uses Magic's netlist as it is. The
reason is the cost of each macro run (section 6).

## 4. Channel model

model/klovan_channel.sv is a real-number model of one channel in
SystemVerilog, cycle-averaged and stepped every 20 ns in Icarus. The
command bench model runs five short block decks of the pump, drive,
amplifier, core and window at its corner (benches/model/), fits the
model's 46 parameters with klovan/fit.py, runs the model's start-up and one
channel's transistor start-up (benches/channel.sp) from the same netlist,
and prints both. Its equations, fits and records are in KLOVAN channel
model (doc/model.rst). The following table gives the bench's figures in
the CI run of commit 83772ec.

| Figure | tt | ss_cold | ss_hot | ff_cold | Unit |
|--------|----|---------|--------|---------|------|
| model_startup (startup_err_pct), at most 15 | 0.68 | 2.56 | 1.49 | 5.48 | % |
| Start-up, model / transistors | 52.4 / 52.8 | 60.8 / 62.4 | 60.2 / 61.1 | 52.7 / 49.9 | us |
| model_vout, -1640 to -1560 | -1599.7 | -1600.2 | -1599.9 | -1600.0 | mV |
| Ripple estimate, model / transistors | 1.52 / 1.47 | 1.48 / 1.45 | 1.52 / 1.47 | 1.56 / 1.49 | mV |
| Simulated us per CPU second, model / transistors | 339 / 1.78 | 263 / 1.63 | 273 / 1.46 | 257 / 1.73 | |

The model's start-up of 150 us takes about 0.5 CPU s, about 170 times
less than one channel's transistors, both measured in the same run. The row
model_vout is the project's own and holds the model's settled output as
vout_active holds the transistors'. `make model-records` runs the two
records on the model outside CI: the window trip points across mismatch
(100 model channels drawn from the sigmas of 20 transistor samples) and
load steps from 1 to 16 uA at every corner. Both are in KLOVAN channel
model, sections 4 and 5.

## 5. Set-up

Two commands do all the set-up on a fresh machine of the kind that CI runs on
(ngspice, Icarus Verilog, Magic, netgen, the IHP SG13G2 kit under PDK_ROOT and
signoff on the path). Both first install the Python packages that the project imports
(numpy, scipy, pytest, matplotlib and klayout, listed in requirements.txt)
into the python3 that runs them, Debian's own Python included, and draw and
extract the core. The first runs the typical swap bench and writes a plot of
both outputs to doc/swap_tt.png. The second passes the tests: pytest on the
measurement code, then the whole sign-off of both configurations,
signoff/klovan_core.toml and signoff/klovan.toml.

```
make swap
make test
```

On a fresh clone of commit 360ceb8 with an empty HOME, on 8 cores, `make swap`
took 12.5 minutes of wall time to its plot (756 CPU s, with the drawing and
extraction of the core), and `make test` took 33.7 minutes as part of .ci/run
(214 CPU minutes). It ends with SIGNOFF OPEN and exit status 0 while
rows stand in signoff/pending, and fails on SIGNOFF FAIL. `make` alone lists
the targets, and `make bench BENCH=mc CORNER=ss_cold SAMPLES=20` runs one
bench at one corner (with no mismatch samples unless SAMPLES is given).

CI runs .ci/run, which installs what it uses and then runs `make test`.

`signoff` is a tool that the project needs. It judges the benches against the
locked limits and prints a verdict as its last line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, with its reason.

## 6. Simulation cost

As simulated, the macro holds 290 MOS devices (88 of them in kit standard
cells), 123 rhigh resistors, 59 cap_cmim capacitors and the 79 estimated
wire loads of the schematic blocks, and each extracted core adds 319
wiring capacitors and 56 floating rhigh bodies. Each bench prints ngspice's
own analysis time and time-point count (rusage).

The macro benches run at a 10 ns step limit with a 1 ns first step (tran 1n
... 0 10n). mc, swap, loadstep and powerdown start regulating, with 140 nodes
held at the corner's settled values while ngspice solves the operating point
(benches/start.toml, written by `make start-values` from bench settle on the
extracted core). mc simulates channel A with the clock generator, the level
shifters and the bias, and B's output as its load, for 60 us. The costs
below come from the CI run of section 2, on 8 cores with up to eight runs at
a time, so each run's CPU time includes contention.

| Figure | Value |
|--------|-------|
| Whole CI (.ci/run) | 214 CPU minutes (12849 s), 33.7 minutes of wall time |
| One mismatch sample at ss_cold (mc, 60 us, channel A with the shared blocks) | 99.2 s of ngspice analysis time (sample 1) |
| One steady run at ss_cold (80 us, whole macro, release from power-down) | 217.5 s of ngspice analysis time, 2.72 CPU s per simulated us |
| Longest single run | swap at ss_cold, 924 s of ngspice analysis time for 260 us |
| Analysis time by bench | mc 3518 s (40 runs), swap 3254 s (4 runs), startup 1787 s, loadstep 1086 s, powerdown 1018 s, steady 796 s, drift 716 s, and the fault clamp_own_gate one steady run at tt (253 s of wall time for the faults check); no run was rerun |

The extracted core made every macro run dearer. The whole macro's steady
run at ss_cold (80 us) was measured in pairs of runs started together on
two free cores of one machine, on decks written by the steady bench: the
schematic with its estimated wire loads took 219.7 s (2.75 CPU s per
simulated us) against 319.1 s (3.99) with Magic's netlist in both channels,
and 252.3 s (3.15) against 301.0 s (3.76) with the reduced netlist of
section 3 (KLOVAN design failures met, section 29). The same deck of the
schematic took 196.8 s alone on the same day, and 163.2 s in the CI run of
commit 64d0fc9, so the machine was slower on this day by some 20 %.

The clean-clone run of commit 83772ec added the bench model (four block
runs, fits and one channel's transistor start-up of 150 us, about 110 CPU s
a corner, 365 s of it ngspice analysis of the start-ups) and the model
fault's reruns (303 s of wall time for the faults check), and took 255 CPU
minutes (15323 s) and 39.2 minutes. Its other benches took 4454 s (mc),
3339 s (swap), 2034 s (startup), 1157 s (powerdown), 1139 s (loadstep),
846 s (steady) and 791 s (drift) of analysis time, 2 to 27 % more than in
the run of commit 360ceb8 for the same netlists and time points. Its
longest run was again the swap at ss_cold, 950 s of analysis time.

The project's budget is 200 CPU minutes and 30 minutes on 8 cores. The run
of commit 360ceb8 missed both, by 7 % and 12 %, and the budget stands in signoff/pending as
ci_budget. A last clean-clone run, of commit 6b8a23b, which only moved code
into shared functions after commit e434e64, ended SIGNOFF OPEN with every
figure equal to this run's and took 240 CPU minutes (14417 s) and
36.6 minutes. Its 40 mismatch samples took 4828 s of analysis time against
3518 s here for the same runs, so the machine's speed moved by more than a
third between two runs on one day.
The first clean-clone run of the drawn core, of commit 909af2d, with Magic's
reduced netlist but start values from the schematic and a 220 us start-up,
took 220 CPU minutes (13225 s) and 35.2 minutes, and ended SIGNOFF FAIL:
the load step at tt and ss_hot had not settled before its step, 1.6 and
2.0 mV of movement against 1 mV. The start values now come from settle runs
on the extracted core (1162 CPU s outside CI), and the start-up bench ends at
150 us, where its figures equal those at 220 us within 0.02 us and 0.11 mV
at every corner (startup tables of that run). Still in use are the levers of
release 0.2 part 2: benches that start regulating from the settled values
(mc at 60 us, swap 260 us with sel at 10 us, loadstep 90 us, powerdown
110 us), mc on one channel, and the faults aimed at short rows, now
supply_current (one steady run at tt) for clamp_own_gate. No row, sample
count or limit was dropped. Dropping the capacitors under 1 fF as well saved
nothing (76.98 s against 76.89 s for 20 us of the steady run at ss_cold,
started together), so it was not adopted. The three attempts are recorded
under ci_budget in signoff/pending.

The block benches at the crossed corners (`make crossings`) and the
light-load and restart records (`make records`) are not part of CI. The 70
crossing runs took 4072 CPU s (KLOVAN block benches at crossed corners,
section 2), and the 12 records 7271 CPU s (KLOVAN records outside CI,
section 1), both on the schematic core.

## 7. Verification

The measurement code in klovan/ (cycle average, settling, ripple, ring ratio,
supply current, largest device voltage and its burst, overshoot, time to
enter a band), the bench scripts in klovan/post.py and the command benches in
klovan/bench.py, and the coupling figure and the netlist reduction of the
extracted core (klovan/coupling.py, klovan/reduce.py) are tested by pytest
on waveforms with known answers, which tests/make_cases.py
writes into tests/cases/, on small netlists written in the tests, and with a
stand-in ngspice for the command benches. Bench events (release, swap,
load step, power-down) are found in the saved inputs, so no bench time is
typed twice. A missing column, missing file, garbled line or missing event
makes a script fail, and an unsettled waveform gives no value.

The model's fitting code (klovan/fit.py) has 54 known-answer tests of its
own in tests/test_fit.py, each fit run on data made by its model function
from chosen values, and pytest has 450 tests in all.

Four faults are planted by patches in tests/faults/. ea_pair_unequal draws
the amplifier's second input device at 4 um instead of 40 um, which moves
the fitted offset and the model's settled output to -354 to -714 mV, and
is aimed at row model_vout (section 2 gives its state in CI). The other
three are older. window_port_order
swaps the thresholds of a window and is caught by row window_trip_hi.
clamp_own_gate ties the output clamp's gate to its own output in
klovan_channel, which leaves the idle output open and loads the active
output, and is caught by row supply_current at tt. divider_unit_long draws
the divider unit just below the tap 300 um long instead of 290 um, which DRC
and LVS let through in a check of a patched copy of the working tree (LVS
merges the eleven units below the tap, and 10 um is 0.3 % of them, inside
its 1 % tolerance), and is caught by the core's row core_error. All three
were caught in the CI run of section 2 (window_trip_hi -1751.5 to -1750.3 mV
against -1475 to -1425 mV at every corner, supply_current 116.9 uA against
at most 100 uA at tt, with the active output at -1454.6 mV and the idle
output 37.0 mV from 0 V in the same run, and core_error -8.32 to -7.78 mV
against -3 to 3 mV at every corner).

Block benches in benches/blocks/ (blk_ea_dc, blk_rail, blk_drive, blk_ea,
blk_loop, blk_swap, blk_diode and others) run one at a time, or at the
crossed corners of the specification's ranges by `make crossings`. blk_bias,
blk_lvlup and blk_ea_dc also run in CI for their rows. All 70 crossing runs
finished, and every figure with a limit was met except the series current at
ss_cold, which stands in signoff/pending (KLOVAN block benches at crossed
corners). The plan's review findings and the runs that cover them are in the
KLOVAN design review, the design failures met in KLOVAN design failures met,
the core's layout in KLOVAN core layout, the device stress in KLOVAN device
stress, and the light loads and restarts in KLOVAN records outside CI, all
in doc/.
