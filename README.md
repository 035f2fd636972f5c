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

Release 0.3 is complete, and with it every part of the specification. One
channel's pump core is drawn (section 3), and every macro bench simulates
its extracted netlist in both channels, with the other blocks as schematics
(transistors with junction areas). A real-number SystemVerilog model of one
channel, fitted at each corner from block runs in the same bench, agrees
with the transistors on start-up time within 5.5 % (section 4). A
self-test sequencer in SystemVerilog on sg13g2_stdcell, closed through the
kit's stock OpenROAD flow, checks both channels in one pass (section 8),
and doc/datasheet.rst is the datasheet. The whole sign-off of commit
51845a6, run by .ci/run on a clean clone, ended SIGNOFF PASS for both
configurations, with every row met at every corner and every planted fault
caught (section 2), within the budget of 2.2 million ngspice time points
(section 6). signoff/pending holds two items beside the sign-off: the
convergence item (ngspice's retry, with the reruns that stand in) and
missing_clock (a detector outside the specification).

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
clone of commit 51845a6 on 2026-12-24, with an empty HOME, at tt, ss_cold,
ss_hot and ff_cold. Every macro figure comes from the extracted core in both
channels, with the other blocks as schematics. Both configurations ended
SIGNOFF PASS. Every row was met at every corner it names, every run, each
of the 40 mismatch samples included, gave its figures at the first attempt,
and all five planted faults were caught (section 7). Every figure of the
table below equals that of the clean-clone run of commit 360ceb8 to the
digits shown, except lvlup_unpowered at tt (1.36e-09 against 1.35e-09 V),
whose deck now has a step limit (section 6). The datasheet's
characteristics table gives the worst figure of every row from the same
run.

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
| lvlup_unpowered | -0.1 to 0.1 | 1.4e-09 | 1.3e-11 | 3.9e-08 | 4.7e-09 | V |
| ea_gain | at least 60 | 68.9 | 66.6 | 65.7 | 70.6 | dB |

The rows of the self-test are judged once, at tt, because the bench bist
runs the logic on channel models fitted at tt, the reset test is a logic
simulation, and the flow times its own slow and fast Liberty corners. The
following table gives them from the same run.

| Row | Limit | Figure | View |
|-----|-------|--------|------|
| bist_bench (bist.failures) | at most 0 | 0 of 9 cases missed | model |
| bist_reset (bist.reset_failures) | at most 0 | 0 in 14 checks | RTL and gate netlist |
| flow_setup (flow.setup_slack_ns, slow corner, 5 % derate) | at least 0 | 399.65 ns | routed layout |
| flow_hold (flow.hold_slack_ns, fast corner, 5 % derate) | at least 0 | 0.114 ns | routed layout |
| flow_route (flow.route_violations) | at most 0 | 0 | routed layout |

The rows from window_trip_hi down are the project's own. bias_start keeps a
bias that does not start from passing. The overshoot rows hold the soft
start, a swap, the release from power-down and a restart after 35 us of
power-down to 50 mV, and swap_idle_time holds the time until the old output
stays within 20 mV of 0 V after a swap. The flag rows read the windows in all three modes,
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
part that rises with current (KLOVAN device stress, section 1). The
datasheet gives the excess with its size, corner and duration (section 9).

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
| core_error (err_mv) | -3 to 3 | -1.055 | -1.439 | -1.157 | -0.889 | mV |
| Output at the hi trip (trip_hi_mv) | | -1453.7 | -1454.1 | -1453.8 | -1453.6 | mV |
| Output at the lo trip (trip_lo_mv) | | -1748.4 | -1748.8 | -1748.5 | -1748.2 | mV |
| Tap ripple, peak to peak (tap_ripple_mv) | | 1.864 | 0.7425 | 1.945 | 1.982 | mV |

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
the CI run of commit 83772ec. The clean-clone run of commit 51845a6 gave
model_startup again to the digits shown.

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
vout_active holds the transistors'. It is read from the bench model_fit,
which makes the same block runs, fit and model start-up without the
transistors' start-up, so that the model fault reruns only those. In the
run of commit 51845a6 it gave -1599.7, -1600.2, -1599.9 and -1600.0 mV at
the four corners, as the table gives. `make model-records` runs the two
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
extraction of the core). On a fresh clone of commit 51845a6 with an empty
HOME, .ci/run, which runs `make test`, took 31.4 minutes of wall time and
209 CPU minutes (12 544 s). The sign-off ends with SIGNOFF PASS, or SIGNOFF
OPEN and exit status 0 while rows stand in signoff/pending, and fails on
SIGNOFF FAIL. `make test` then prints the cost of the run (section 6) and
fails when it passes the budget. The stock OpenROAD flow must lie at
FLOW_HOME, and GNU time at /usr/bin/time. `make` alone lists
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
wiring capacitors and 56 floating rhigh bodies. Every transient deck that
CI runs prints ngspice's own counts (rusage tranpoints traniter rejected),
and `make test` sums them over every run of both configurations, faults
included (python3 -m klovan.cost). The budget is that sum, at most
2.2 million time points (KLOVAN architecture, section 4.5), because the
same deck gives the same count on any machine, while the same benches took
255 and 132 CPU minutes on two days. CI also times one reference deck alone
before the sign-off (bench reference: the half fixture at tt for 10 us) and
prints the CPU time of the whole `make test` over that deck's.

The following table gives the count of the clean-clone run of commit
51845a6, which met the budget with 2 075 005 time points (94 %). Runs
counts the ngspice logs of each bench.

| Bench | Runs | Time points | Newton iterations | Rejected points |
|-------|------|-------------|-------------------|-----------------|
| mc | 40 | 760 164 | 2 782 526 | 174 115 |
| swap | 4 | 320 433 | 1 199 207 | 70 009 |
| startup | 4 | 183 287 | 680 004 | 39 625 |
| model | 24 | 156 347 | 447 164 | 19 819 |
| powerdown | 4 | 111 528 | 381 209 | 21 032 |
| loadstep | 4 | 110 948 | 405 957 | 24 550 |
| steady | 4 | 98 324 | 358 569 | 21 565 |
| blk_bias | 4 | 80 190 | 160 984 | 41 |
| drift | 1 | 73 611 | 265 535 | 15 699 |
| window | 4 | 32 657 | 66 977 | 69 |
| model_fit | 20 | 18 463 | 52 086 | 1 477 |
| core (klovan_core) | 4 | 14 790 | 43 654 | 1 179 |
| blk_lvlup | 4 | 9 884 | 20 262 | 68 |
| bist | 5 | 4 606 | 12 884 | 358 |
| reference | 1 | 3 233 | 11 917 | 692 |
| faults: clamp_own_gate (steady), window_port_order (window), ea_pair_unequal (model_fit), bist_pass_b_flags (bist), divider_unit_long (core) | | 96 540 | | |
| Total | 165 | 2 075 005 | 7 163 044 | 399 283 |

The reference deck took 16.0 CPU s and the whole `make test` 12 538.5 CPU s
(209 CPU minutes, 31.4 minutes of wall time for .ci/run), a ratio of
782.7. The longest single run was the swap at ss_cold, 748 s of ngspice
analysis time for 260 us. No run was rerun: every command bench printed
reruns = 0. A second clean-clone run, of commit 0478055 (documents, the
datasheet and the pending list on top), ended SIGNOFF PASS for both
configurations with the same 2 075 005 time points, and took 12 439.0 CPU s
and 30.8 minutes. Its reference deck took 19.5 CPU s, so its ratio was
636.6, and the ratio moves with the reference deck's own time by as much. blk_ea_dc runs DC analyses alone, and coupling and flow
run no ngspice. The flow took about 100 CPU s and the bench bist 85 CPU s
in runs outside CI.

Three decks changed their transient for the count, and each change is
given here with its effect, measured on runs of the bench alone at tt
before and after. blk_lvlup had no step limit, so its 0.2 ns print step set
the step (tran 0.2n 12u), and it now has 5 ns (tran 0.2n 12u 0 5n): 60 023
time points became 2 466, the level shifter's delays moved by up to 0.27 ns
(tpd_rise 10.97 to 10.69 ns), and out_unpowered_v stayed at 1.35e-09 to
1.36e-09 V. blk_bias simulated 300 us with on at 20 us and pd at 220 us,
and now 100 us with pd at 70 us, its settled window 45 to 65 us and its
power-down window 80 to 100 us, at the same 5 ns step: 60 045 time points
became 20 045, t_start_us stayed at 0.254 us (tt) and 0.6972 us (ss_hot),
and only the power-down leakage of one load, read 20 us after pd instead of
60 us, moved (0.225 to 0.237 nA). core had a 1 ns limit (tran 1n 12u) and
now 10 ns, as the macro benches: 14 149 time points became 3 727, err_mv
moved from -1.0553 to -1.0549 mV and the tap ripple from 1.8633 to
1.8641 mV. The row model_vout moved from the bench model to the bench
model_fit (section 4), so the fault ea_pair_unequal no longer reruns the
transistors' start-up at four corners. The count of 1.85 million for commit
4fbc642 in KLOVAN plan review names the macro benches, drift and model.
blk_lvlup, blk_bias, core and window printed no count then, and at their
old transient lines their four, four, eight and eight runs would have
added about 0.7 million (60 023, 60 045, 14 149 and about 8 160 a run).

The macro benches run at a 10 ns step limit with a 1 ns first step (tran 1n
... 0 10n). mc, swap, loadstep and powerdown start regulating, with 140 nodes
held at the corner's settled values while ngspice solves the operating point
(benches/start.toml, written by `make start-values` from bench settle on the
extracted core). mc simulates channel A with the clock generator, the level
shifters and the bias, and B's output as its load, for 60 us. The costs
below come from the CI run of commit 360ceb8, on 8 cores with up to eight
runs at a time, so each run's CPU time includes contention.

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

The project's budget was 200 CPU minutes and 30 minutes on 8 cores until
the count replaced it. The run of commit 360ceb8 missed both, by 7 % and
12 %. A clean-clone run of commit 6b8a23b, which only moved code into
shared functions after commit e434e64, gave every figure equal to that
run's and took 240 CPU minutes (14417 s) and 36.6 minutes. Its 40 mismatch
samples took 4828 s of analysis time against 3518 s for the same runs, so
the machine's speed moved by more than a third between two runs on one day.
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
from chosen values.

Five faults are planted by patches in tests/faults/, and all five were
caught in the run of section 2. ea_pair_unequal draws the amplifier's
second input device at 4 um instead of 40 um, which moves the fitted offset,
and row model_vout read -600.1, -714.4, -354.2 and -595.1 mV at tt,
ss_cold, ss_hot and ff_cold against -1640 to -1560 mV. window_port_order
swaps the thresholds of a window, and window_trip_hi read -1751.6 to
-1750.3 mV against -1475 to -1425 mV at every corner. clamp_own_gate ties
the output clamp's gate to its own output in klovan_channel, which leaves
the idle output open and loads the active output, and supply_current read
116.9 uA against at most 100 uA at tt. divider_unit_long draws the divider
unit just below the tap 300 um long instead of 290 um, which DRC and LVS let
through (LVS merges the eleven units below the tap, and 10 um is 0.3 % of
them, inside its 1 % tolerance), and core_error read -8.32 to -7.78 mV
against -3 to 3 mV at every corner. bist_pass_b_flags makes the
sequencer's test of channel B repeat the expression of channel A, and the
bench bist missed 7 of its 9 cases (bist_bench, failures = 7).

The sequencer's bench helpers (tests/test_bist.py), the flow's report
reading (tests/test_flow.py), the datasheet generator
(tests/test_datasheet.py) and the cost count (tests/test_cost.py) have
known-answer tests of their own, and pytest has 593 tests in all.

Block benches in benches/blocks/ (blk_ea_dc, blk_rail, blk_drive, blk_ea,
blk_loop, blk_swap, blk_diode and others) run one at a time, or at the
crossed corners of the specification's ranges by `make crossings`. blk_bias,
blk_lvlup and blk_ea_dc also run in CI for their rows. All 70 crossing runs
finished, and every figure with a limit was met except the series current at
ss_cold (KLOVAN block benches at crossed corners). Its target came from
design review DR-3, and KLOVAN architecture, section 4.4, retired it,
because the start-up and swap rows hold with 48 % or more of margin. The
plan's review findings and the runs that cover them are in the KLOVAN
design review, the self-test sequencer in KLOVAN self-test sequencer, the design failures met in KLOVAN design failures met,
the core's layout in KLOVAN core layout, the device stress in KLOVAN device
stress, and the light loads and restarts in KLOVAN records outside CI, all
in doc/.

## 8. Self-test sequencer and datasheet

rtl/klovan_bist.sv is the self-test sequencer, SystemVerilog on
sg13g2_stdcell, clocked by the pump clock with an asynchronous active-low
reset. On a start request it powers the macro down, runs channel A for
416 clock cycles and samples the four window flags at cycles 384 (256 us,
the start-up limit of 200 us with 28 % of margin) and 416, runs channel B
the same way, powers down and reports bist_pass_a and bist_pass_b with
bist_done. Its ports, timing and coverage are in KLOVAN self-test sequencer
(doc/bist.rst).

The command bench bist fits the channel model at tt from block runs, joins
two channel models and the sequencer in Icarus (model/klovan_bist_tb.sv),
and runs the good macro and eight faulty ones (a channel that never
regulates, a clamp that never clamps and a window stuck in window, on either
channel and at two loads), checking each pass bit and the sequence on the
pins. It also runs the reset test (rtl/klovan_bist_reset_tb.sv) on the RTL
and on a Yosys netlist of the kit's cells. The windows read any output above
-1.45 V as clamped, so an open clamp is seen only on channel A and only
without a resistive load. The command bench flow runs the kit's stock
OpenROAD flow on the sequencer (flow/run.sh) with the slow and fast corners
and a 5 % derate, and reads the slacks on the routed layout with an OpenSTA
script of its own (flow/timing.tcl).

doc/datasheet.rst is the datasheet. Its characteristics table
(doc/datasheet_table.rst) and its plots are written by `make datasheet
RUN=DIR` (python3 -m klovan.datasheet) from the sign-off run in the clone
DIR.
