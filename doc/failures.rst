.. --------------------------------------------------------------------------
.. failures.rst: design failures met, with cause and fix
.. --------------------------------------------------------------------------

=============================
KLOVAN design failures met
=============================

Each failure below was met in a simulation of this release. The bench and
corner that showed it are named with it.

1. Start-up overshoot with a small compensation capacitor
==========================================================

With C_c at 8 pF and the first start hold (bench blk_ea, tt, start from 0 V)
the output overshot the -1.600 V target by about 200 mV. The amplifier
integrates on C_c while the pump ramps the output, so a smaller C_c winds the
control node further past its final value. C_c went back to 16 pF, with about
80 mV of overshoot. Once the start hold and the string were mended (sections 6
and 7), C_c became 5 pF, and the start from 0 V overshot by about 230 mV at
tt again (bench blk_ea). The clamp then on ctrl did not stop the compensation
node from winding up during the ramp. Release 0.2 removed the cause with the
clamps of section 13, and C_c is now 3.5 pF (section 11).

2. Pump current limited at the slow corner
===========================================

A first drive with 20 kOhm of transconductor degeneration, a 1:4 mirror and
smaller flying capacitors gave about 23 uA of series current at ss_cold with
ctrl at 1.2 V (bench blk_pump), too little to win a channel swap against the
new channel's own clamp. The degeneration went to 10 kOhm, the mirror to 1:6
(six series units), the flying capacitors to 30 pF and the transfer devices to
20 um, and the pump then gave about 24 uA of output current at tt with the
output held at -1.6 V. The mirror, capacitors and transfer devices are kept,
and the degeneration is now 40 kOhm on a narrower transconductor (section 10).

3. No operating point for the whole macro
==========================================

ngspice found no DC operating point of the macro at any gmin or source step
(bench steady, tt): every node went to NaN, although each channel and the
logic alone converge. The benches therefore start the transient from initial
conditions (tran ... uic) with pd asserted, the outputs set by .ic, and every
other node at 0 V, which is also the power-up state the level shifters are
designed for. The regulating benches also set the rail and the compensation
node (section 18).

4. Time step collapse at clock edges
=====================================

The transient stopped with "timestep too small" at a clock edge (bench steady,
tt), first at 1.4 us, and with every node at NaN. The node named in the message
was always an input pin (clk, pd, vref), the first in the node list. Pin loads
of 10 fF on clk, pd and sel (a pin driven through 1 kOhm with only a gate on it
has a time constant of a few picoseconds) moved the failure to 66 us but did
not remove it. Gear integration with reltol 1e-4 failed between 14 and 66 us.
Trapezoidal integration with reltol 1e-3, abstol 1e-11, vntol 50 uV and a
100 GOhm shunt on every node ran steady to 100 us at a 2 ns step limit, but the
swap bench still failed 6 us after the swap. With a 1 ns step limit the swap
ran through (bench swap, tt, 120 us), but in the first whole sign-off run 8 of
the 27 steady runs that had finished at the slow and fast corners failed, between 7 and
84 us. Six of those failing runs were repeated with one change each. With the
n-wells of the clock drivers' PMOS on vdd33 instead of the rail, all six ran
to 100 us. With the pump diodes' junctions removed (a diagnostic only), five
of six did. The drivers' drain junctions forward-biased into the rail at the
clock edges. The driver wells are now on vdd33. The benches keep trapezoidal
integration, the relaxed tolerances and the shunt. They kept the 1 ns step
limit until it became 10 ns with a 1 ns first step (tran 1n ... 0 10n,
section 21).

5. Delay lines dominated the simulation time
=============================================

The first clock generator made its dead time and its break-before-make delay
with two lines of 32 delay cells, some 600 transistors, which was 70 % of the
macro's devices. Each line is now an rhigh and cap_cmim RC section between two
inverters (bench blk_clkgen, tt: 10.3 ns dead time at the 3.3 V drivers and
22 ns break-before-make, as before 10.0 ns and 10.2 ns). The same bench gave
13.1 and 26.2 ns at tt in the runs of commit de0876f, after the edge-rate
capacitors of section 21 (KLOVAN block benches at crossed corners, section 3).

6. Start-up glitch from a slow reference string
================================================

A channel enabled with its output at -1.600 V first sagged by 55 mV and then
overshot by 230 mV (bench blk_loop, tt). The string was made of 860 kOhm units
(33 MOhm in all), so ref06 took over 10 us to reach 0.6 V after on rose, and
the amplifier saw a large false error when its start hold released at 3.5 us.
In the same run the 900 kOhm replica feed had not yet charged C_c to the start
value. The string now uses 80 kOhm units (3 MOhm), which settle within 2 us.
The start hold was lengthened to about 8 us, and the overshoot fell to 46 mV.
The hold has since been tied to the window flag (section 13).

7. Slow settling tail with a low compensation zero
===================================================

With R_z at 3.6 MOhm and C_c at 16 pF (then 9 pF) the output took more than
100 us to settle within 1 mV after a start from -1.600 V (bench blk_loop, tt),
with a tail of about 50 us time constant. The zero sat at a tenth of the
crossover. C_c went to 5 pF, which put the zero near a third of the
crossover, and the same run settled at -1.606 V within 80 us. A load step from
4 to 8 uA recovered with no second extremum (bench loadstep in the CI run of
commit c52b3a0: 25.9 mV dip at tt and 21.3 mV at ff_cold). The loop was
changed again in section 11. In the CI run of commit f7ba5aa the same step
gave a dip of 10.4, 7.5 and 11.6 mV at tt, ss_cold and ss_hot, with a ring
ratio of 0 at every corner.

8. No settled output within 100 us at the slow corners
=======================================================

Bench steady started channel A with its output at -1.600 V and the flying and
rail capacitors discharged. Before the drive recharged them, the output sagged
by about 55 mV, and the amplifier then overshot by 35 to 65 mV. At ss_cold
and ss_hot the tail that followed still moved 2.4 and 8 mV in the last 20 us
of the 100 us run (bench steady, ss_cold and ss_hot), so the measurement gave
no value and rows vout_active, vout_mc and vout_mc_sigma were listed in
signoff/pending. A longer run would have doubled the cost of the 40 mismatch
runs, and the cause was the slow tail of the loop, which release 0.2 removed
(section 11). The steady runs now start with the rail set (section 18), and
vout_active has been met at every corner since the CI run of commit e3ea0f8.
In the CI run of commit f7ba5aa the two mismatch rows were still open, for
the ngspice stop of section 21.

9. Slow return of the old output after a swap
==============================================

After a swap the old output returned to 0 V more slowly than the 80 us
planned for its clamp and load, and it was still at -0.3 V 240 us after the
swap (bench swap, tt). The weak clamp saturated at a few microamperes while
the output was far below 0 V, so the return was close to a ramp until the
last few hundred millivolts. The clamp was made stronger (section 14). Since
release 0.2 part 1 the project's own rows swap_idle and swap_idle_time hold
the old output after a swap. In the CI run of commit f7ba5aa swap_idle_time
was 148.9, 168.7, 177.7 and 132.3 us at tt, ss_cold, ss_hot and ff_cold.

10. Amplifier gain lost to a load in triode
===========================================

The first amplifier's NMOS load (2 um by 40 um) ran with about 0.6 V of
overdrive, so its diode d1 sat at 1.30 V (ss_cold) and 1.34 V (ss_hot) while
ctrl regulated at 0.77 and 0.63 V. The output device left saturation, and a
DC sweep of the amplifier with the transconductor as its load gave a largest
gain of 33 dB at ss_hot and 45 dB at tt (working copy). The load is now a self-cascode of
wide devices near weak inversion (8 um by 40 um under 32 um by 4 um), and the
transconductor is a narrow 2 um by 2 um device with 40 kOhm of rhigh
degeneration, so ctrl regulates within 0.1 V of d1. The cause of the low
gain at hot was also the ctrl clamp of two NMOS diodes, whose leakage loaded
ctrl, and it was removed. Bench blk_ea_dc then gave 67.7, 66.4, 62.7 and
70.5 dB at the regulating ctrl (tt, ss_cold, ss_hot, ff_cold, commit 99b924d).
That bench held the rail at 2.3 V, above the rail clamp's knee at the fast
corners, and the first crossing runs (commit aea262a) gave 46.3 dB at
ff_hot_low and 49.3 dB at ff_cold_wcs. It now holds the rail at 2.0 V and
gives 65.4 to 70.6 dB at all seven corners (runs of commit de0876f, KLOVAN
block benches at crossed corners, section 3).

11. Loop too slow with a strong-inversion input pair
=====================================================

With the input pair at 10 um by 40 um the pair ran in strong inversion at
1 uA (gm 3.4 uS at tt) and the loop crossed over below its zero. A start from
-1.600 V rang with a period near 100 us and an amplitude of 130 mV (bench
blk_loop, tt). The pair is now 40 um by 4 um (gm 16 uS at tt and 19 uS at
ss_cold), with R_z at 3.6 MOhm and C_c at 3.5 pF, so the zero sits near a
quarter of the crossover.

12. Limit cycle at ss_cold from the tap pole
=============================================

The wider input pair loads the 2 MOhm tap of the divider with about 0.5 pF,
a pole near 140 kHz. At ss_cold the loop then oscillated without end at
about 50 kHz and 25 mV peak (bench blk_loop on a working copy, ss_cold). A 0.3 pF cap_cmim
across the lower eleven units of the divider cancels the pole, and the same
run settles.

13. Windup after the start hold
================================

The start hold now keeps cz on the replica until the window reads the output
inside -1.450 V. After the release the ramp still carries the output past the
target, and with the rail free to reach 2.6 V the overshoot was 51 mV at tt
and 58 mV at ss_cold (bench blk_ea on a working copy). A weak clamp keeps cz below the replica
plus about 0.3 V, and the rail clamp (two PMOS diodes driving an NMOS shunt)
holds the rail near 2.5 V during the ramp. The overshoot became 22.5 mV at
tt, 5.2 mV at ss_cold, 19.6 mV at ss_hot and 28.9 mV at ff_cold (bench blk_ea,
commit 99b924d), and 22.5, 5.3, 19.6 and 29.0 mV in the runs of commit
de0876f (KLOVAN block benches at crossed corners, section 3). A tighter cz
clamp loaded the amplifier in regulation, because the 8 uA load needs ctrl up
to 0.25 V above the replica (ss_cold).

14. Old output cleared too slowly after a swap
===============================================

With the first clamp (0.5 um by 2 um) the old output was still at -0.26 V
(ss_cold) and -0.36 V (ss_hot) 280 us after the swap (bench blk_swap on
working copies). A
clamp of 2 um by 2 um brought it within 20 mV at 220 us (ss_cold) and 254 us
(ss_hot), too late for the 300 us bench to see it settle. The clamp is now
4 um by 2 um. The old output then comes within 20 mV 170 us (ss_cold) and
178 us (ss_hot) after the swap, and the new output still reaches 2 % of
-1.600 V within 108 us (bench blk_swap, commit 99b924d).

15. Series current short of 100 uA at ss_cold
=============================================

With the amplifier at the top of its span (ctrl 1.96 V at ss_cold), the
narrow transconductor and its 40 kOhm of degeneration give 60 to 62 uA of
series current (bench blk_drive, ss_cold). Mirror devices three times wider
gave 61 to 62 uA, so the mirror's headroom is not the limit. A 1:10 mirror
with R_z at 2.7 MOhm and C_c at 4.7 pF gave 96 to 103 uA, but its recovery
after the load step was slower at ss_cold (bench blk_loop on a copy), and it
was not kept. The rail clamp takes every microampere that the pump cannot
use, so the start-up (65 us to 2 % at ss_cold, bench blk_ea) does not depend
on the missing current. A third attempt, on a working copy and not yet in
the design, adds a boost transconductor beside the main one (8 um by 1 um
over a diode-connected 8 um by 1 um device and 5 kOhm), which conducts only
with ctrl above about 1.4 V. It gave 97.9 to 108.2 uA at ss_cold (bench
blk_drive) and shortened the start to 2 % from 65 us to 42 us (bench blk_ea),
with the regulating point unchanged. Its macro runs have not been made, so
the figure stays listed in signoff/pending.

16. Full drive at a power-down release
======================================

Without the timed start hold, an enable that rises with on meets ref06 still
near 0 V while the reference string settles. The amplifier drives the pump
at full current for about 2 us, and a steady run from -1.600 V overshot to
-1.673 V at ss_cold (bench steady on a working copy, 50 us). A delay of 3 to
6 us on both enables after a power-down release (bench blk_clkgen) removed
the burst, but the output then sagged by 30 mV during the wait, and the
steady run at ss_cold still moved 2.1 mV in its last 20 us of 80 us (partial
CI run of commit 80c0ae9, stopped once this was seen). The delay was taken
out, so the burst remains, and the steady runs start 80 us long, in which
they settled at every slow corner before the delay was added.

17. Time step collapse in the swap at ss_cold
=============================================

The first swap run of this release stopped with 'timestep too small' 60 us
after sel at ss_cold (bench swap, ss_cold, on a working copy). The rail
clamp's chain nodes (cp1, cp2) and the new amplifier nodes had no wire load,
so their exponential devices faced a node with almost no capacitance. With
estimated wire loads on every new node the same run finished, with the new
output settled at -1600.9 mV after 106 us. The runs at ff_cold still stopped
(steady and loadstep at 41.1 us, startup at 3.8 us, swap at 22.1 us), and so
did 4 of the 40 mismatch samples (CI run of commit 692dd4d). Every nominal
run has finished at every corner since the CI run of commit e3ea0f8
(section 21).

18. Charged flying capacitors at the start of a steady run
===========================================================

Initial conditions on the flying capacitors and pump nodes, added so that the
steady runs would start nearer their final state, made the start worse. The
burst that follows the release (section 16) then went into the output
instead of the capacitors, which overshot to -1.673 V at ss_cold and
-1.651 V at tt and moved 3.2 mV in the last 20 us (partial CI run of commit
2bc52e6, stopped once this was seen). The regulating benches again set only
the outputs, the rail and the compensation node.

19. Swap run at ss_hot cut at 30 minutes
========================================

In the CI run of commit 692dd4d the swap run at ss_hot had not finished when
signoff's default limit of 30 minutes for one run was reached, with eight
runs sharing the 8 cores. The same bench took 1647 and 1686 CPU s at tt and
ss_cold. The startup and swap benches now have a 60-minute limit.

20. Repeated time points in the swap run at ss_hot
==================================================

With the 60-minute limit the swap run at ss_hot finished (1798 s of analysis
time, CI run of commit 184a0f3), but its post script stopped: "time does not
increase after 0.000160513 s". At the clock edge at 160.513 us ngspice took
three time points less than 1e-14 s apart, and with the ten digits that
signoff's run sets for ngspice the written times were equal, which the
reader takes for a garbled file. Every deck that writes its waveforms now
sets numdgt to 16, the full double precision, so that accepted time points
stay distinct in the file.

21. Newton divergence at logic edges at ff_cold
===============================================

Every macro run at ff_cold stopped with 'timestep too small', as did 4 of the
40 mismatch samples at the slow corners (CI run of commit 4e27e59). Each stop
lay 2 to 4 ns into a 5 ns clock ramp, where the first gate crosses its
threshold, or at the RC-delayed edge of the dead time. To find the cause, the
Newton iterates were read at each iteration in diagnostic copies of the
steady deck at ff_cold, from the solution vector that ngspice hands to the
compiled PSP model (a debugger breakpoint on the model's evaluation). Over
two clock periods at the 1 ns step limit (2.0 to 3.4 us, 1486 attempted time
points) one point took 73 iterations, the iterates reached 3.58 kV at the
internal source nodes of the level shifters' devices and 24 V inside the
phase NOR gates, and one level shifter's latch node cycled between 0.9 and
2.3 V for 25 iterations. The cells switch within tens of picoseconds at
ff_cold, inside one time step, so Newton had to flip a whole gate chain and a
latch in one step, starting from the previous solution, and the PSP model has
no voltage limiting. A stop follows when an iterate becomes non-finite. The
same read-out of the ngspice 45 installed here showed every retry at a
smaller step starting from that non-finite iterate (down to a step of
1e-20 s), so one divergence ends the run.

The level shifters now carry 150 fF on each latch node and 50 fF on the
inverted input, and every logic node of the clock generator carries 100 fF,
all cap_cmim. The diagnostic copies, 80 us each with the clock delayed in
157 ns steps and at a 20 ns step limit where no other is named, gave the
stops in the following table.

======================================================  ==========  ================
Copy                                                    Stopped     First stops (us)
======================================================  ==========  ================
as before                                               4 of 4      7.4 to 33.6
50 fF on the level shifter nodes only                   7 of 8      19.6 to 59.9
150 and 50 fF on the level shifter only                 2 of 12     27.4 and 29.1
100 fF on the clock generator only                      2 of 4      41.3 and 54.1
both                                                    0 of 12
both, 10 ns limit                                       0 of 4
both, 5 ns limit                                        0 of 8
======================================================  ==========  ================

None of the 8 runs with both capacitors at the 5 ns limit stopped.

With both at the 20 ns limit, the worst point over the same two clock periods took 20
iterations, and no iterate exceeded 30 V. The first product run at a 20 ns
limit still stopped at 1.26 us, when channel B's window flag switched
(bench steady, ff_cold, working copy), and the same run finished at a 10 ns
limit. The macro benches now run at a 10 ns step limit. The drift bench's
second temperature then stopped at its first time point, 0.1 ns, with the
1 ns first step that a 10 ns print step gives. Each bench therefore keeps a
1 ns print step, which sets the first step as before, with the 10 ns limit
given apart (tran 1n ... 0 10n). On the working copy the steady, startup,
swap and loadstep runs at ff_cold, the drift run and the 20 mismatch samples
at ss_hot all finished. Gear integration at the 20 ns limit stopped in 1 of 4
runs and cost 2.6 CPU s per simulated us against 1.6 for trapezoidal
integration.

In the CI run of commit e3ea0f8 every nominal run finished at every corner,
but 2 of the 40 mismatch samples still stopped (ss_cold samples 12 and 20, at
34.5 and 14.1 us), so the divergence is rarer, not gone, and stays in
signoff/pending under convergence.

On the netlist of commit fd8e4c2, sample 20 at ss_cold stopped at 14.1322 us
in every rerun of its deck, and its Newton iterates were read from the start
of the run in the same way. The failing point came 4.5 ns after an accepted
point 2.3 ns long, 25 ns after a rising clock edge, where the dead-time
inverter's output clkd crossed its threshold. In that one step the first iteration moved clkd from 0.93 to
0.43 V, and the next ones carried the whole chain of NOR gate, buffer, level
shifter, driver and pump node with it. The iterates cycled for about 60
iterations, with ph1i (a 1.14 V node) at 5.97 V, ph1_h at 46.7 V and
internal PSP nodes of the level shifter and the driver up to 124 V, then ran
away to 8e18 V at iteration 73 and became non-finite at iteration 84.
ngspice 45 raises the transient iteration limit to 100 whatever itl4 says,
so the attempt ended with 2239 of the 2531 unknowns non-finite, and each of
the 11 retries at a smaller step, down to 1.25e-20 s, started from that same
vector. The retry failure is the simulator's. The first divergence is not
prevented by a shorter step limit, since the failing step was under 5 ns,
and a 5 ns limit cost 20 % more CPU time (81.7 against 68.1 CPU s for 40 us
of the same sample). The same two samples, with the clock started 157 ns
later, ran the whole 80 us: -1614.3 mV (sample 12) and -1601.7 mV (sample
20), ripple 1.52 and 1.50 mV. With the clock started 157, 314 and 471 ns
later both samples also ran 40 us each without a stop, as did samples 1 to 3
at a 20 ns limit, which cost 71 CPU s for each 40 us run against 68 to 84 s
for those of samples 12 and 20 at 10 ns. These runs were made outside CI on
the netlist of commit fd8e4c2. The convergence item and the two mismatch
rows therefore stay in signoff/pending with a reason that starts with
'tool:'. In the CI run of commit f7ba5aa, with the level shifter changed
(section 22), samples 12 and 20 finished and ss_cold sample 16 stopped at
70.8 us instead. With the clock started 157 ns later it ran its 80 us to
-1612.9 mV, outside CI. The mismatch rows now read bench mc, which starts
channel A regulating and reruns a stopped sample in a fresh ngspice process
with the clock started later (section 25). In the CI runs of commits 222c9fb
and af95ea6 all 40 samples finished at their first attempt.

22. Level shifter latched high with vdd12 absent
================================================

With vdd33 up and vdd12 at 0 V the level shifter's DC operating point held
out at 2.65 to 3.12 V at every corner (bench blk_lvlup, out_unpowered_v),
while a vdd33 ramp gave 0 V. Both pull-downs are off then, and the latch
rested on leakage. The reset PMOS on outb was off with its gate on vdd33,
and the 4 um pull-down that it had to beat leaked 2.5 to 30 times more than
it (single-device runs at tt and ss_hot), so both latch states were stable.
The reset PMOS now has its gate on vss and a 0.3 um by 60 um channel. It
gives 0.3 to 0.75 uA while outb is low in operation and nothing in
power-down, where every level shifter input is 0. A 0.5 um by 100 um device
also worked but added 10 % to the rising delay, against 3 to 5 % now. out
is now under 1 uV from the operating point at every corner and crossing, with
0.34 uV at ff_hot_low the largest (KLOVAN block benches at crossed corners,
section 3, runs of commit de0876f).

23. First-step stop of a start with every slow node typed
=========================================================

The swap and powerdown benches and the mismatch bench start regulating, with
232 nodes typed at their settled values (benches/start.toml, written by bench
settle at each corner). With uic the first powerdown run at ss_cold stopped
with 'timestep too small' at 3e-16 s, on its first time point, while the same
deck ran at tt (working tree of commit bba1270). uic starts every node that
is not typed at 0 V, and that includes the nodes inside the devices: the
internal node of each cap_cmim, the PSP internal nodes and the stack nodes of
the standard cells. Their terminals sat at typed levels of up to 3.1 V, so the
first step began with volts across series resistances of a few ohms. The
command benches now give the typed values without uic, so ngspice holds them
while it solves the operating point of every other node, and the transient
starts from that solution. The same ss_cold deck then ran its 110 us. At
ff_cold, where both ran, the output over the five clock periods before the
power-down was -1600.9 mV from the solved start and -1587.1 mV from the uic
start, which sagged first. A start whose operating point does not converge,
or converges only through ngspice's transient fallback, fails the bench.

24. Restart from a drained compensation node
============================================

After a short power-down the output is still inside the window, so the
window's hi flag stays low and does not engage the start hold, while cz has
drained through R_z once ctrl was grounded. The loop then restarted from a
discharged compensation node (KLOVAN design review, DR-23 and DR-34). Every
rise of en now sets cz on the replica for 2.0 to 4.2 us, 3 to 6 clock
periods, with an RC one-shot in the amplifier (2 MOhm and 2 pF into a NOR of
en and its delayed copy), and the flag only extends the hold (block run of
the one-shot at tt, ss_cold and ff_cold, working tree of commit bba1270). A
restart after 35 us of power-down at ss_cold overshot by 6.5 mV with the
preset and 6.4 mV on a copy with the preset switch held off, so at that
length the loop recovers without it. The restarts after 20 and 60 us are in
KLOVAN records outside CI.

25. Swap runs stopped by a divergence at a clock edge
=====================================================

In the CI run of commit 222c9fb the swap bench, which then ran once per
corner, stopped with 'timestep too small' at ss_hot (22.1 us, 12 us after
sel, with channel B's output at -0.31 V) and at ff_cold (132.8 us), in both
cases inside a clock edge of channel B's drivers. The same bench had run to
its end at tt and ss_cold, and the plain swap deck of release 0.2 part 1
had finished at every corner in each CI run since commit e3ea0f8. Every
other row of that run was met, the 40 mismatch samples included, none of
them rerun. The stop is the divergence of section 21 and depends on where
the time points fall, so swap and powerdown now rerun a stopped run in a
fresh ngspice process with the clock started 157 ns later, at most three
times, as mc does, and print reruns. loadstep, which starts regulating in
the same way since commit 64d0fc9, does the same. In the CI run of commit af95ea6 the
swap stopped again at the same two points, at ss_hot and ff_cold, and both
finished at the first rerun. The first divergence stays the circuit's, and
the convergence item stays in signoff/pending.

26. First DRC of the drawn core
===============================

The first GDS of klovan_core failed the kit's KLayout deck in two ways
(signoff/klovan_core.toml, check drc, working tree before commit 909af2d). A via stack from Metal1 to Metal3 or
from Metal2 to TopMetal1 leaves a 0.06 um2 island on each metal that it only
passes through, under the 0.144 um2 minimum area of rules M2.d, M3.d and
M4.d (9 places). At the corners of the substrate ring, the Metal1 of the four
ptap1 strips met with 0.16 to 0.18 um notches (rule M1.b, 8 places). Every
via stack now gets a 0.5 um pad on each metal between its ends, and one
closed Metal1 ring is drawn over the four strips. The next run was clean.

27. Estimated wire loads in the LVS reference
=============================================

LVS refused the core's schematic while it held the nine cparasitic loads of
the estimated wiring, because an ideal element cannot be drawn. They are
gone from design/klovan_core.sp, and every bench now simulates the extracted
core, whose wiring Magic gives.

28. Names that the extracted core does not keep
===============================================

The extracted core names its nets after the schematic only where the match
is unique. The divider's and the string's inner series nodes, which LVS
merges away with their series resistors, are named after their coordinates
(net_178_336), and each transistor finger is a device of its own, numbered
from X0. The typed start values of the command benches held 46 such nodes
of each channel (xcore.f1 to f13 and s1 to s37), and steady and startup
probed the junctions of D1 and D2 by their schematic names, so ngspice would
have found neither. The divider and string nodes are no longer typed, and
steady and startup are now command benches that take the junction probes
from the netlist that is simulated: every hv PMOS terminal on n1 in
klovan_core. The operating point solves the divider and string nodes
between the typed tap, ref06, thr_hi, thr_lo and outputs.

29. Simulation cost of the extracted core
=========================================

With Magic's netlist in both channels, a steady run at ss_cold (80 us)
took 319.1 s of ngspice analysis time against 219.7 s for the schematic
with its estimated wire loads, started together on two cores of the same
machine (45 % more). Both ran the steady bench's own deck, written on the
working tree before commit 909af2d. The count of Newton iterations rose by 4 % and the
cost of each by 40 %. The netlist holds each transistor finger as a device
(17 in each core against 5) and 707 wiring capacitors, 299 of them under
1 fF, and 56 floating rhigh bodies. With the parallel fingers merged into
one device of the same total width, finger count and junction areas, as
the schematic gives them to the kit's models, and the 388 capacitors under 0.1 fF
dropped (24.1 fF of Magic's 2604.7 fF), the same run took 301.0 s against
252.3 s for a second schematic run started beside it (19 % more). Every
macro bench simulates that reduced netlist (make netlist, klovan/reduce.py),
and the core's own row uses Magic's netlist as it is.

30. Model start-up fast by the flying capacitors
================================================

The first fitted model reached the 2 % band at 49.3 us at tt against 52.8 us
for one channel's transistors, 6.7 % fast, with a ramp up to 60 mV ahead at
10 us while the rail sat within 0.12 V of the transistors'. While the output
ramps, the pumped nodes move with it (n2 by the whole step, n1 by half), so
part of each transfer recharges the flying capacitors instead of the load.
The model now adds C_pump = C_2 + C_1 / 2 to the load capacitance, with C_1
and C_2 measured by an ac run of the extracted core (29.9 pF each at tt),
and the same start-up reads 52.4 us (0.7 %). Both runs were the bench model
at tt on the working tree before commit 83772ec.

31. Model fits that did not converge
====================================

Three fits failed on the first block runs at tt, each found in the bench
model before commit 83772ec. The admittance of ctrl, fitted with R_z, C_c,
g_o and C_x as they are, stopped at 18 MOhm and 13 pF with 96 % error,
because the four values span twenty decades. It now fits their logarithms
from starts read off the ends of the sweep and gives 3.86 MOhm and 3.49 pF
(0.7 %). The fit ends at 300 kHz, because the four-element admittance
misses by 2.6 % up to 1 MHz and 5.3 % up to 10 MHz. The rail clamp's sweep was fitted from
0.1 uA, where the 2 MOhm stack and not the shunt sets the current, and
missed by 75 %. It now starts at 1 uA (1.5 %). Pump cells fed with 15 uA
into -0.4 and -1.0 V were still moving by 2 to 4 % after 10 us, at rail
levels that no start or swap reaches, so the low feed now runs at -1.6 V
alone, near regulation.

32. Model fault that stopped the bench
======================================

In the CI run of commit 83772ec the planted fault ea_pair_unequal stopped
the bench model at ss_cold, ss_hot and ff_cold instead of failing the row
model_vout, so the faults check failed. The anti-windup level was read
where the fitted amplifier current reached half its tail current, and the
fault's offset of about 0.2 V moved that point beyond the end of the dv
sweep. The level is now read 0.1 to 0.2 V past the amplifier's measured
balance (commit a490f88), and the same bench on a patched copy gave
model_vout -354 to -714 mV at the four corners, with the nominal figures
unchanged.

33. Time-point count that left out the block decks
==================================================

The count of 1.85 million time points for commit 4fbc642 summed the decks
that printed their points, which were the command benches and drift. The
block decks blk_lvlup and blk_bias, the core and the window printed none,
and at their transient lines of that commit they held about 0.7 million
more, because blk_lvlup (tran 0.2n 12u) and core (tran 1n 12u) stepped at
their print step and blk_bias simulated 300 us at 5 ns. Every transient
deck that CI runs now prints its counts, python3 -m klovan.cost fails on a
transient log without them, and the three decks were shortened or given a
step limit, with the effect on each figure recorded in the README
(section 6). The clean-clone run of commit 51845a6 then counted 2 075 005
time points against the 2.2 million of the budget.
