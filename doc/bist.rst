.. --------------------------------------------------------------------------
.. bist.rst: self-test sequencer klovan_bist
.. --------------------------------------------------------------------------

=============================
KLOVAN self-test sequencer
=============================

rtl/klovan_bist.sv is a synthesisable SystemVerilog sequencer on the kit's
sg13g2_stdcell library, clocked by the 1.5 MHz pump clock. On a start
request it takes over the macro's pd and sel, powers the macro down, runs
channel A, samples the four window flags twice, runs channel B, samples
again, powers the macro down and reports one pass bit for each channel.
Outside a test pd and sel follow the chip's own pins through a multiplexer,
so the sequencer is transparent in normal operation.

A channel passes when both of its samples read its own output in window
(hi = 0, lo = 0) while the other output reads clamped (hi = 1, lo = 0).

1. Ports
========

The following table gives the sequencer's ports. Every input and output is
1.2 V logic.

+--------------+-----------+------------------------------------------------------------+
| Port         | Direction | Function                                                   |
+==============+===========+============================================================+
| clk          | input     | pump clock, 1.5 MHz                                        |
+--------------+-----------+------------------------------------------------------------+
| rst_n        | input     | reset, active low, asserted asynchronously, released on    |
|              |           | the second clock edge                                      |
+--------------+-----------+------------------------------------------------------------+
| bist_start   | input     | test request, asynchronous, acted on at its rising edge    |
+--------------+-----------+------------------------------------------------------------+
| pd_in        | input     | the chip's power-down, passed to pd outside a test         |
+--------------+-----------+------------------------------------------------------------+
| sel_in       | input     | the chip's channel select, passed to sel outside a test    |
+--------------+-----------+------------------------------------------------------------+
| win_a_hi,    | input     | window flags of the macro, asynchronous, each through two  |
| win_a_lo,    |           | synchroniser flip-flops                                    |
| win_b_hi,    |           |                                                            |
| win_b_lo     |           |                                                            |
+--------------+-----------+------------------------------------------------------------+
| pd           | output    | to the macro's pd                                          |
+--------------+-----------+------------------------------------------------------------+
| sel          | output    | to the macro's sel                                         |
+--------------+-----------+------------------------------------------------------------+
| bist_busy    | output    | 1 while the sequencer drives pd and sel                    |
+--------------+-----------+------------------------------------------------------------+
| bist_done    | output    | 1 from the end of a test until the next start request      |
+--------------+-----------+------------------------------------------------------------+
| bist_pass_a, | output    | result of each channel, valid while bist_done is 1, 0 from |
| bist_pass_b  |           | a start request until the test ends                        |
+--------------+-----------+------------------------------------------------------------+

After reset every output is known: bist_busy, bist_done and both pass bits
are 0, and pd and sel follow pd_in and sel_in.

2. Timing
=========

The following table gives the steps of one test in clock cycles, counted
from the step's first cycle. pd and sel are registered, so each change
reaches the macro one cycle after the step begins, and a decoded state can
never put a pulse on pd. The flags that are sampled passed the synchroniser
two cycles before.

+----------------+---------+---------+--------------------------------------------------+
| Step           | pd, sel | Cycles  | Action                                           |
+================+=========+=========+==================================================+
| Request        | pins    | 3       | bist_start through the synchroniser              |
+----------------+---------+---------+--------------------------------------------------+
| Off            | 1, 0    | 16      | macro powered down, pass bits and done cleared   |
+----------------+---------+---------+--------------------------------------------------+
| Channel A      | 0, 0    | 416     | first sample at cycle 384 (256 us), second at    |
|                |         |         | cycle 416 (277 us)                               |
+----------------+---------+---------+--------------------------------------------------+
| Channel B      | 0, 1    | 416     | the same, with the roles of A and B exchanged    |
+----------------+---------+---------+--------------------------------------------------+
| Off            | 1, 0    | 16      | macro powered down, then bist_done is set and    |
|                |         |         | pd and sel return to the pins                    |
+----------------+---------+---------+--------------------------------------------------+

A whole test takes about 870 cycles, 580 us at 1.5 MHz. The wait of 384
cycles (256 us) is the specification's start-up limit of 200 us with 28 %
of margin, and it also covers the swap, because the specification's start-up
limit holds for the newly enabled channel after a swap as well (row
startup_swap). The old output must only rise above the hi trip point
(-1.45 V) to read clamped, which it does long before it comes within 20 mV
of 0 V (row swap_idle_time). The two samples are 32 cycles (21 us) apart,
so a flag that is still moving, or a channel that leaves its window after
settling, fails the test. The counts are parameters of the module
(OFF_CYCLES, WAIT_CYCLES, GAP_CYCLES), and a slower pump clock lengthens
every step in proportion.

3. Bench on the channel model
=============================

The command bench bist (klovan/bist.py, model/klovan_bist_tb.sv) fits the
channel model at the typical corner from block runs, exactly as the bench
model does, and joins two channel models through their clamps, the clock
generator's decode (on = !pd, en_a = !pd and !sel, en_b = !pd and sel) and
the sequencer. A tester applies reset, one start request and waits for
bist_done. Every case must end with bist_done at 1, bist_busy at 0, pd back
at pd_in, each channel's phase 416 cycles long, channel A before channel B,
and one power-down edge each way, besides its two pass bits. The bench
prints the count of misses as failures, and each miss on its error stream.

Faulty macros are made from model parameters of one channel: a pump that
delivers nothing (a channel that never regulates), a clamp that never
conducts, and a window whose comparators never rise (stuck in window). The
following table gives the cases with the pass bits that each must give.

+----------------------------+---------+---------+----------------------------------------------+
| Case                       | pass_a  | pass_b  | Reason                                       |
+============================+=========+=========+==============================================+
| good                       | 1       | 1       |                                              |
+----------------------------+---------+---------+----------------------------------------------+
| a_dead, b_dead             | 0, 1    | 1, 0    | the dead channel's output stays near 0 V     |
+----------------------------+---------+---------+----------------------------------------------+
| a_stuck_window             | 1       | 0       | A never reads clamped while B runs           |
+----------------------------+---------+---------+----------------------------------------------+
| b_stuck_window             | 0       | 1       | B never reads clamped while A runs           |
+----------------------------+---------+---------+----------------------------------------------+
| a_open_clamp               | 1       | 1       | not detected, see below                      |
+----------------------------+---------+---------+----------------------------------------------+
| b_open_clamp               | 1       | 1       | not detected, see below                      |
+----------------------------+---------+---------+----------------------------------------------+
| good_open_load             | 1       | 1       | 1 nF with no resistive load                  |
+----------------------------+---------+---------+----------------------------------------------+
| a_open_clamp_open_load     | 1       | 0       | A's old output stays in its window and holds |
|                            |         |         | B's clamp on                                 |
+----------------------------+---------+---------+----------------------------------------------+

The windows cannot tell a clamped output from one that is only pulled
towards 0 V by its load, because any output above -1.45 V reads clamped.
With the rated load of 400 kOhm, an open clamp on A lets A's old output
decay with the load's 400 us time constant, and it leaves the window about
40 us after the swap, so the test passes (out_a was -0.79 V at the second
sample in the typical run). Without a resistive load, as on a tester before
the LNAs are mounted, the old output stays near -1.55 V, reads in window,
and keeps B's own clamp conducting, so B stalls and pass_b is 0. B's clamp
is needed only at a swap from B back to A, which the sequence never makes,
and an open clamp on B is not seen at either load. The self-test therefore
covers the clamp of channel A, and only on a tester without a resistive
load.

The reset test (rtl/klovan_bist_reset_tb.sv) runs in Icarus twice, on the
RTL and on a netlist of the kit's typical-corner cells that Yosys maps in
the same bench. It asserts reset before any clock edge and again in the
middle of a test, and checks seven times that every output is 0 or 1 and
at its reset level. Any X or Z counts as a failure (reset_failures). The
cell models' specify blocks hold edge paths that Icarus cannot read, so the
gate netlist is simulated with -gno-specify, without delays.

The planted fault tests/faults/bist_pass_b_flags.patch makes B's test
repeat the expression of A's, so pass_b comes from A in window and B
clamped, and the good case then gives pass_b = 0 (row bist_bench).

4. Results
==========

In the whole sign-off of commit 51845a6, which .ci/run made on a clean
clone, the bench bist gave every case its expected pass bits and ending
(failures = 0), and reset_failures = 0 on both the RTL and the gate netlist
in 14 checks. With the planted fault the same bench missed 7 of its 9
cases. The bench's block runs took 4606 ngspice time points, and the whole
bench about 85 CPU s in a run outside CI. In the same run the flow routed
the sequencer with 162 cells and no violation, with 399.65 ns of setup
slack at the slow corner and 0.114 ns of hold slack at the fast corner. The
macro's transistor benches drive pd and sel directly, which the sequencer
passes through outside a test, so the sequence itself runs only on the
model.
