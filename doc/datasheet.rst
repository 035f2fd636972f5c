.. --------------------------------------------------------------------------
.. datasheet.rst: KLOVAN dual negative gate bias macro datasheet
.. --------------------------------------------------------------------------

==================================================
KLOVAN dual regulated negative gate bias, SG13G2
==================================================

1. Description
==============

KLOVAN is a hard macro for IHP SG13G2 that gives the -1.600 V gate bias of
two external GaAs pHEMT LNAs. It holds two identical channels. The selected
channel regulates its output at -1.600 V with a current-fed two-stage
negative Dickson pump, and the idle channel's output is held at 0 V by a
PMOS switch to ground whose gate is the active channel's negative output
(the cross-coupled output clamp), so no negative gate driver is needed. A
window comparator on each output reports whether that output lies within
150 mV of -1.600 V, and a self-test sequencer checks the regulated and the
clamped state of both channels in one pass. No trim is used.

The diagram shows channel A in full. Channel B is the same, with its clamp
gate on out_a.

::

   clk ---+                          vdd33
   pd  ---+-> clkgen --ph1,ph2-----> lvlup x2 --ph1_h,ph2_h-----------------+
   sel ---+   (1.2 V)  en_a,en_b --> lvlup x2 --en_a_h,en_b_h---------+     |
                       on (= !pd) -> lvlup    --on_h: bias, strings, windows
                                                                      v     v
   vref --+--> core_a: string --ref06,thr_hi,thr_lo--> window_a --> win_a_hi, win_a_lo
          |            divider ---tap------------------> ea_a --ctrl--> drv_a: gm, 1:6 mirror,
          |                                 window_a --hold--> ea_a     rail, clamp, drivers
          |            Dickson: 2 cap_cmim, 3 diode PMOS <--c1,c2------/
          |            clamp PMOS to vss, gate = out_b
          |            out_a -------------------------------------------------------> out_a
          +--> core_b (the same, clamp gate = out_a) ------------------------------> out_b

   bist_start, rst_n, clk, win_* --> klovan_bist --> pd, sel (during a test),
                                                     bist_done, bist_pass_a, bist_pass_b

The analog blocks are hand-written SPICE subcircuits on the kit's devices
(design/), the pump core of one channel is drawn by a klayout.db script, the
sequencer is SystemVerilog on sg13g2_stdcell (rtl/), and a real-number
SystemVerilog model of one channel (model/) serves system simulations.

2. Pins
=======

The following table gives the macro's pins. With the sequencer in place,
the chip drives pd and sel through it (section 7).

+-----------------+-----------+----------------------------------------------------------+
| Pin             | Direction | Function                                                 |
+=================+===========+==========================================================+
| vdd33           | supply    | 3.3 V analog supply                                      |
+-----------------+-----------+----------------------------------------------------------+
| vdd12           | supply    | 1.2 V logic supply                                       |
+-----------------+-----------+----------------------------------------------------------+
| vss             | supply    | ground, and every n-well of the negative nodes           |
+-----------------+-----------+----------------------------------------------------------+
| vref            | input     | 1.200 V reference                                        |
+-----------------+-----------+----------------------------------------------------------+
| clk             | input     | 1.5 MHz pump clock, 1.2 V logic                          |
+-----------------+-----------+----------------------------------------------------------+
| pd              | input     | power-down, active high                                  |
+-----------------+-----------+----------------------------------------------------------+
| sel             | input     | 0 selects channel A, 1 selects channel B                 |
+-----------------+-----------+----------------------------------------------------------+
| out_a, out_b    | output    | gate bias outputs                                        |
+-----------------+-----------+----------------------------------------------------------+
| win_a_hi,       | output    | window flags, 1.2 V logic: hi is 1 above -1.45 V, lo is  |
| win_a_lo,       |           | 1 below -1.75 V                                          |
| win_b_hi,       |           |                                                          |
| win_b_lo        |           |                                                          |
+-----------------+-----------+----------------------------------------------------------+
| rst_n           | input     | sequencer reset, active low                              |
+-----------------+-----------+----------------------------------------------------------+
| bist_start      | input     | self-test request, rising edge                           |
+-----------------+-----------+----------------------------------------------------------+
| pd_in, sel_in   | input     | the chip's pd and sel, passed through outside a test     |
+-----------------+-----------+----------------------------------------------------------+
| bist_busy,      | output    | self-test running, ended, and each channel's result      |
| bist_done,      |           |                                                          |
| bist_pass_a,    |           |                                                          |
| bist_pass_b     |           |                                                          |
+-----------------+-----------+----------------------------------------------------------+

3. Operating conditions and modes
=================================

The following table gives the operating conditions under which the
characteristics of section 4 hold.

+------------------------+---------------------------------------------------------------+
| Condition              | Range                                                         |
+========================+===============================================================+
| vdd33                  | 3.135 to 3.465 V                                              |
+------------------------+---------------------------------------------------------------+
| vdd12                  | 1.14 to 1.26 V                                                |
+------------------------+---------------------------------------------------------------+
| Temperature            | -40 to 105 C                                                  |
+------------------------+---------------------------------------------------------------+
| vref                   | 1.200 V, source resistance up to 100 ohm                      |
+------------------------+---------------------------------------------------------------+
| clk                    | 1.5 MHz, 1.2 V logic, through 1 kOhm with 5 ns edges          |
+------------------------+---------------------------------------------------------------+
| Rated load per output  | 400 kOhm in parallel with 1 nF                                |
+------------------------+---------------------------------------------------------------+
| Load range             | 1 nF, with a resistive load from 400 kOhm to open             |
+------------------------+---------------------------------------------------------------+

With a channel running, vref feeds both strings and both dividers and draws
more than 1 uA at tt and ff_cold.

The pump can only pull charge out of its output. With no resistive load
(1 nF alone) an overshoot returns only through the divider's 0.23 uA, and
after a start from 0 V or a restart the output overshoots -1.600 V by up to
46.9 mV and is settled 333 us after the event at the latest (tt and
ff_cold, KLOVAN records outside CI, section 5). The loop's crossover scales
as 1/C_L, so a load under 1 nF is not supported. A larger capacitance slows
start-up in proportion. With 10 nF the start-up row and the self-test's first
sample fail. The load-step records on the model (KLOVAN channel model,
section 5) give the steps up to 16 uA.

The inputs pd and sel select one of three modes, as the following table
gives.

+----+-----+------------+------------+---------------------+---------------------+------------------+
| pd | sel | Channel A  | Channel B  | out_a               | out_b               | Flags hi, lo A/B |
+====+=====+============+============+=====================+=====================+==================+
| 1  | x   | off        | off        | slightly positive   | slightly positive   | 0, 0 / 0, 0      |
|    |     |            |            | (divider from vref  | (divider from vref  |                  |
|    |     |            |            | into the load)      | into the load)      |                  |
+----+-----+------------+------------+---------------------+---------------------+------------------+
| 0  | 0   | regulating | clamped    | -1.600 V            | 0 V                 | 0, 0 / 1, 0      |
+----+-----+------------+------------+---------------------+---------------------+------------------+
| 0  | 1   | clamped    | regulating | 0 V                 | -1.600 V            | 1, 0 / 0, 0      |
+----+-----+------------+------------+---------------------+---------------------+------------------+

In power-down every path from vdd33 and vdd12 is cut. The two dividers stay
on vref and feed each output through its load. Every flag is 0. A change of
sel is break-before-make on the two enables. With vdd12 absent every enable
on the 3.3 V side reads 0, so no channel runs while the logic supply is down
(row lvlup_unpowered).

With no resistive load the outputs rise in power-down to about a junction's
forward drop above 0 V. After enable the idle output returns to 0 V once the
active output has turned its clamp on.

4. Electrical characteristics
=============================

Every row is judged at the corners tt (3.3 V, 27 C), ss_cold (3.135 V,
-40 C), ss_hot (3.135 V, 105 C) and ff_cold (3.465 V, -40 C), with vdd12
at 1.2, 1.14 and 1.26 V and the passives at their worst or best case,
unless its limit names fewer. Mismatch rows hold 20 fixed-seed samples at
each of ss_cold and ss_hot. The table comes from the whole sign-off of
commit 51845a6 that .ci/run made on a clean clone on 2026-12-24, which ended
SIGNOFF PASS for both configurations. The macro benches simulate the extracted pump
core in both channels with the other blocks as schematics (transistors
with junction areas and estimated wire loads). The rows from
window_trip_hi on in signoff/klovan.toml, and core_error and core_coupling,
are the project's own. The self-test rows come from the model (bist_bench),
from the RTL and a gate netlist (bist_reset) and from the routed layout of
the sequencer (flow_setup, flow_hold, flow_route).

.. include:: datasheet_table.rst

5. Typical curves
=================

Each plot below is drawn by python3 -m klovan.datasheet from the waveform
tables of the closing sign-off run that section 4 names.

.. figure:: datasheet_startup.png

   Start-up from the release of pd, cycle-averaged out_a at every corner.

.. figure:: datasheet_swap.png

   Channel swap at tt: both outputs, sel rising at 10 us.

.. figure:: datasheet_loadstep.png

   Load step from 4 to 8 uA at tt.

.. figure:: datasheet_window.png

   Window flags of one channel against its output level at tt.

6. Mismatch
===========

The output over mismatch is held by rows vout_mc and vout_mc_sigma (section
4): every one of the 40 samples lay between -1611.6 and -1585.9 mV, and the
sigma was 7.3 mV at both slow corners. The divider sets most of it. A DC run of 60 seeds with the kit's
resistor mismatch gives 6.3 mV sigma at the output from the divider (14
units of 0.5 x 290 um) and 1.4 mV from the string (KLOVAN plan review, DR-35),
so the divider is the part to enlarge where a tighter spread is needed.

The window trip points spread further than the output. Over 20 transistor
samples at tt the hi trip has a sigma of 23.4 mV and the lo trip 16.3 mV at
the output, and 6 and 5 of the 20 fall outside 25 mV of the nominal trip
points (KLOVAN channel model, section 4, make model-records on commit
83772ec). A tester that reads the flags near the window's edges must allow
for about 70 mV (3 sigma) at the output. A regulated output sits 147 mV
inside each edge, so the self-test's reading is not at risk.

7. Self-test
============

The sequencer klovan_bist (KLOVAN self-test sequencer) powers the macro
down, runs channel A for 416 clock cycles and samples the four flags at
cycles 384 and 416, runs channel B the same way, powers down and reports
bist_pass_a and bist_pass_b with bist_done. A channel passes when both
samples read its own output in window and the other output clamped. A test
takes about 580 us at 1.5 MHz.

The test detects a channel that never regulates and a window stuck in
window, which fails the other channel's bit. It detects an open clamp on
channel A only without a resistive load, and an open clamp on channel B not
at all, because any output above -1.45 V reads clamped (KLOVAN self-test
sequencer, section 3). Its rows are bist_bench, bist_reset, flow_setup,
flow_hold and flow_route.

8. Layout and area
==================

One channel's pump core (flying capacitors, transfer devices, output clamp,
divider, string and vref switch) is drawn by layout/klovan_core.py. It is
clean in the kit's KLayout deck and matches design/klovan_core.sp in LVS,
and every macro bench simulates its extracted netlist (KLOVAN core layout).
Its bounding box is 133 184 um2 (klovan_core.area_um2). The other blocks
are not drawn yet. The sequencer is placed and routed alone by the stock
OpenROAD flow (flow/): 162 cells, 2834 um2 of cell area in a die of 145 by
145 um, no routing violation, and 399.65 ns of setup slack at the slow
corner and 0.114 ns of hold slack at the fast corner, with a 5 % derate.

.. figure:: layout_core.png

   Layout of klovan_core.

9. Device stress
================

D2, the middle transfer device, blocks n2 to n1, about Vd1 + Vd3 +
abs(out). With grounded n-wells the body effect raises D3's drop to about
1 V, so D2's floor at 10 nA is 2.84 V at tt and 3.13 V at ss_cold (KLOVAN
device stress, section 1), and its gate sits on n1. The SG13G2 Process
Specification, section 2.5 (HV-PMOS), rates VGS at 3.3 V. The macro benches
print the largest voltage across any device pair of the pump and clamp over
the settled window of regulation (vstress_v), and apart from it the largest
of the whole run with the time it stays above the settled value
(vstress_burst_v, vstress_burst_us). In every run whose pair was read it was
D2's (sg13_hv_pmos, w = 20 um, l = 0.5 um, ng = 4). The following table
gives the range over the benches steady, startup, swap and powerdown at each
corner, from the sign-off run of commit 51845a6 on the extracted core.

+-----------+------------------------+-------------------------+---------------------+
| Corner    | Settled (V)            | Burst (V)               | Burst duration (us) |
+===========+========================+=========================+=====================+
| tt        | 3.455                  | 3.892 to 3.908          | 1.3 to 4.0          |
+-----------+------------------------+-------------------------+---------------------+
| ss_cold   | 3.629 to 3.665         | 4.021 to 4.086          | 1.5 to 2.7          |
+-----------+------------------------+-------------------------+---------------------+
| ss_hot    | 3.433 to 3.465         | 3.802 to 3.807          | 1.0 to 4.1          |
+-----------+------------------------+-------------------------+---------------------+
| ff_cold   | 3.386 to 3.438         | 3.875 to 3.895          | 1.1 to 4.0          |
+-----------+------------------------+-------------------------+---------------------+

In regulation D2 exceeds the rating by 0.09 to 0.37 V, the most at ss_cold,
and each enable, start, restart or swap adds a burst of up to 4.09 V for at
most 4.1 us. The excess in regulation is forced by the specified topology,
two diode-connected stages with grounded wells at -1.6 V, and wider diodes
lower it by under 0.1 V.

10. Known limits and open rows
==============================

The following items are open in signoff/pending, each with its reason and
best figure.

+----------------+-------------------------------------------------------------------+
| Item           | State                                                             |
+================+===================================================================+
| convergence    | ngspice 45 cannot recover from a diverged Newton iterate within a |
|                | run, so a stopped run is rerun in a fresh process                 |
+----------------+-------------------------------------------------------------------+
| missing_clock  | with the clock stopped while a channel is enabled, ctrl saturates |
|                | and the rail clamp shunts the mirror current (129 uA at ff_cold); |
|                | a detector is outside the specification                           |
+----------------+-------------------------------------------------------------------+

D2's voltage (section 9), the recovery with no resistive load and the
capacitance range (section 3), the window's spread (section 6) and the clamp
coverage of the self-test (section 7) are limits of the design as it stands.
