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

Release 0.1 puts the whole macro on transistors and signs it off at the
typical corner. Every figure below comes from the schematic (transistors with
junction areas and estimated wire loads), not from a drawn layout.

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
        |                                                            rail, clock drivers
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
| klovan_ea | Degenerated PMOS-input amplifier, R-C compensation, start hold and ctrl clamp |
| klovan_drv | Transconductor, 1:6 PMOS mirror as series device, start replica, rail capacitor, clock drivers |
| klovan_core | Dickson stages, output clamp, 14-unit divider on vref, 38-unit switched string |
| klovan_window | Two comparators on the tap, outputs shifted down to 1.2 V, held at 0 when off |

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

RESULTS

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

COST
