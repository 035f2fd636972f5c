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

The table below is the row table (spec/table.md) of the whole sign-off that
.ci/run made on a clean clone of commit c52b3a0 on 2026-12-22, at tt, ss_cold,
ss_hot and ff_cold. Every figure in it comes from the schematic. Rows marked
not measured stand in signoff/pending with their reason and the figures that
the corners which did finish gave. In short, the steady runs do not settle
within 100 us at ss_cold and ss_hot, ngspice stops with 'timestep too small'
in the ff_cold startup and swap runs, and the model, the self-test logic and
its flow are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Active output, -1.600 V within 40 mV | at least -1640, at most -1560 |  | mV |  |  |  | not measured |
| Active output over mismatch at 3.135 V, slow, -40 and 105 C, every sample | at least -1640, at most -1560 |  | mV |  |  |  | not measured |
| Active output 3-sigma spread at most 30 mV (sigma at most 10 mV) | at most 10 |  | mV |  |  |  | not measured |
| Output ripple, peak to peak | at most 10 | 1.489 | mV | tt | 1.402 | 1.489 | met on the schematic |
| Idle output, largest distance from 0 V | at most 20 | 5.265 | mV | ss_hot | 3.215 | 5.265 | met on the schematic |
| Start-up from power-down release to within 2% of final | at most 200 |  | us |  |  |  | not measured |
| Start-up of the newly enabled channel after a channel swap, to within 2% of final | at most 200 |  | us |  |  |  | not measured |
| Total current from vdd33, vdd12 and vref, one channel active at 400 kOhm and 1 nF | at most 100 | 31.461 | uA | tt | 31.461 | 31.461 | met on the schematic |
| Total current from vdd33, vdd12 and vref in power-down | at most 1 | 0.315 | uA | tt | 0.315 | 0.315 | met on the schematic |
| Output drift from -40 to 105 C at 3.3 V | at most 10 |  | mV |  |  |  | not measured (stretch) |
| Output ripple, peak to peak, stretch limit | at most 5 | 1.489 | mV | tt | 1.402 | 1.489 | met on the schematic (stretch) |
| New active output after a channel swap, typical corner | at least -1640, at most -1560 | -1607 | mV | tt | -1607 | -1607 | met on the schematic |
| New active output after a channel swap | at least -1640, at most -1560 |  | mV |  |  |  | not measured |
| Window flags read the regulated and the clamped output correctly after a swap (1 = right) | at least 1 |  |  |  |  |  | not measured |
| Load step 4 to 8 uA: second extremum over first, of the cycle-averaged output | at most 0.25 |  |  |  |  |  | not measured |
| Model start-up time against the transistors | at most 15 |  | % |  |  |  | not measured |
| Failed checks of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown or wrong outputs after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left by the detailed router | at most 0 |  |  |  |  |  | not measured |
| Output level where hi changes, mean of both sweep directions, -1.450 V within 25 mV | at least -1475, at most -1425 | -1456.8 | mV | ss_cold | -1456.8 | -1455.6 | met on the schematic |
| Output level where lo changes, mean of both sweep directions, -1.750 V within 25 mV | at least -1775, at most -1725 | -1745.5 | mV | tt | -1746.2 | -1745.5 | met on the schematic |

The same run printed these figures that no row holds (bench, corner):

| Figure | Value | Run |
|--------|-------|-----|
| Start-up time | 136 us tt, 100 us ss_cold, 109 us ss_hot | startup |
| Start-up after a swap | 85 us tt, 105 us ss_cold, 105 us ss_hot | swap |
| Output after a swap | -1607 mV tt, -1606 mV ss_cold, -1632 mV ss_hot | swap |
| Load step 4 to 8 uA | ring ratio 0, dip 26 mV tt, dip 21 mV ff_cold | loadstep |
| Largest device voltage (vstress_v) | 3.81 V steady tt, 4.45 V startup tt | steady, startup |
| Stage-1 junction current into the n-wells | 0.014 nA mean tt, 7.4 nA mean ss_hot | steady, startup |
| Lowest tap voltage after power-down | 463 mV tt | powerdown |

The largest device voltage exceeds the 3.3 V rating of the sg13_hv devices in
every run, and this will be written in the datasheet with its size, corner
and duration. The plot below was made by `make swap` from the typical swap
bench. Channel A regulates, sel rises at 60 us, channel B starts and channel
A's output returns to 0 V through its clamp and load.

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

The macro holds 268 MOS devices (88 of them in kit standard cells), 123 rhigh
resistors and 12 cap_cmim capacitors, plus 77 estimated wire loads. Each bench
prints ngspice's own analysis time and time-point count (rusage).

The costs below come from the same CI run, on 8 cores with eight runs at a
time, so each run's CPU time includes some contention.

| Figure | Value |
|--------|-------|
| Whole macro at ss_cold (steady) | 3.76 CPU s per simulated us, about 1090 time points per us |
| Whole CI (.ci/run) | 569 CPU minutes, 81 minutes of wall time |
| Longest single run | swap at ss_hot, 1469 CPU s for 300 us |

The plan's budget is 120 CPU minutes, so CI is over it by 449 CPU minutes,
about 4.7 times. The two 32-cell delay lines of the clock generator were
replaced by RC delays, which removed about 600 transistors. The time step had
to be limited to 1 ns for the runs to converge (KLOVAN design failures met,
section 4), which costs about 45 % more time points than a 2 ns limit. The
40 mismatch runs of steady take 285 of the 569 CPU minutes. No row, sample
count or limit was dropped.

## 5. Verification

The measurement code in klovan/ (cycle average, settling, ripple, ring ratio,
supply current, largest device voltage) is tested by pytest on waveforms with
known answers, which tests/make_cases.py writes into tests/cases/. Two
circuit faults are planted by patches in tests/faults/. window_port_order
swaps the thresholds of a window and must fail row window_trip_hi.
clamp_own_gate ties a clamp's gate to its own output and moves no row, so it
stands in signoff/pending as a fault not caught. The plan's review findings
and the runs that cover them are in doc/design_review.rst, and the design
failures met are in doc/failures.rst.
