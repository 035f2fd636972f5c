.. --------------------------------------------------------------------------
.. crossings.rst: block benches at crossed corners
.. --------------------------------------------------------------------------

=========================================
KLOVAN block benches at crossed corners
=========================================

The locked corners pair slow transistors with worst-case passives at the low
supply, and fast transistors with best-case passives at the high supply. The
ranges of the specification (vdd33 3.135 to 3.465 V, vdd12 1.14 to 1.26 V,
-40 to 105 C) also allow corners that cross those pairings. Each block bench
was run once at four crossings, on the schematic and outside CI.

1. Corners
==========

The crossings are given in the following table. ss_cold is a locked corner
and serves as the slow, cold crossing, with the swap at ss_cold among its
runs. The other three are defined in benches/crossings.toml, which includes
the sign-off configuration and adds only these corners.

===========  =======  =========  =========  ========  =============  ==================================
Corner       Process  vdd33 (V)  vdd12 (V)  Temp (C)  res, cap, hbt  Crossing
===========  =======  =========  =========  ========  =============  ==================================
ss_cold      ss       3.135      1.14       -40       wcs            slow and cold (locked corner)
ff_hot_low   ff       3.135      1.14       105       bcs            fast and hot at the low supply
ss_cold_bcs  ss       3.135      1.14       -40       bcs            slow transistors, fast passives
ff_cold_wcs  ff       3.465      1.26       -40       wcs            fast transistors, slow passives
===========  =======  =========  =========  ========  =============  ==================================

2. Runs
=======

Each run is one ``signoff sim`` of one block bench at one corner, with ngspice
on one thread. Each block has one bench under benches/blocks/, so it is also
its shortest. The crossings and, for comparison, the other locked corners are
run by::

    make crossings
    make crossings CROSSING_CORNERS="tt ss_hot ff_cold"

The figures below come from both commands on a clean clone of commit de0876f
on 2026-12-23, four runs at a time on each. All 70 runs finished with exit
status 0 and without 'timestep too small'. They took 2302 CPU s at the
crossings and 1770 CPU s at tt, ss_hot and ff_cold. blk_swap, with two
channels for 300 us, is the longest run at every corner (230 to 265 CPU s).

3. Results
==========

The following table gives the figures that have a limit, from the
specification, the architecture or a row of the project's own. The first four
columns are the crossings, the last three the other locked corners.

====================================  ==============  =======  ==========  ===========  ===========  =======  =======  =======
Figure (bench)                        Limit           ss_cold  ff_hot_low  ss_cold_bcs  ff_cold_wcs  tt       ss_hot   ff_cold
====================================  ==============  =======  ==========  ===========  ===========  =======  =======  =======
Dead time, least (blk_clkgen), ns     above 0         24.8     6.6         13.3         20.2         13.1     15.9     10.5
Break-before-make (blk_clkgen), ns    above 0         47.0     14.3        25.3         39.1         26.2     31.0     20.7
out, vdd12 absent (blk_lvlup), uV     logic 0         0.00     0.34        0.00         0.00         0.00     0.04     0.00
Bias start (blk_bias), us             at most 10      0.25     0.23        0.25         0.13         0.25     0.70     0.13
Start-up overshoot (blk_ea), mV       at most 50      5.3      39.1        25.1         11.0         22.5     19.6     29.0
Final output (blk_ea), mV             -1640 to -1560  -1601.0  -1600.7     -1600.8      -1601.2      -1600.9  -1600.9  -1600.8
Amplifier gain (blk_ea_dc), dB        at least 60     65.4     66.4        70.4         68.9         69.4     65.6     70.6
Output at 4 uA (blk_loop), mV         -1640 to -1560  -1596.9  -1598.8     -1599.9      -1600.4      -1600.4  -1600.5  -1600.6
Series current (blk_drive), uA        100 at ss_cold  60.4     102.2       77.1         69.3         81.6     68.3     103.0
Old output idle time (blk_swap), us   at most 250     170.2    149.8       136.5        163.3        148.4    177.6    133.0
New output (blk_swap), mV             -1640 to -1560  -1600.9  -1600.6     -1600.8      -1601.1      -1600.8  -1600.8  -1600.7
Old output (blk_swap), mV             at most 20      0.24     1.37        0.92         0.25         0.65     0.13     0.78
====================================  ==============  =======  ==========  ===========  ===========  =======  =======  =======

Every figure with a limit is met at every crossing except the series current,
which misses the 100 uA of the design review at ss_cold (DR-3) and is listed
in signoff/pending as series_current. No limit applies to it at the other
corners, but at ff_cold_wcs it is 69.3 uA against 103.0 uA at ff_cold,
because the transconductor's degeneration is rhigh, which is slow there. The
pump and rail benches, the level shifter's delays and static current, and the
clock generator's power-down levels have no limit and are not judged here.
The rail at the 4 uA load (blk_rail) lies between 2.01 V (ff_hot_low) and
2.35 V (ss_cold_bcs).

4. Cases mended
===============

Two misses of the first crossing runs, on commit aea262a, were mended before
the runs above.

* The amplifier's DC gain was 46.3 dB at ff_hot_low and 49.3 dB at
  ff_cold_wcs, because blk_ea_dc held the rail at 2.3 V, above the rail
  clamp's knee at the fast corners, where the shunt then took 37 and 15 uA
  and ctrl rose 0.23 V above d1. The rail is now held at 2.0 V, just below
  the knee at every corner, which is near the 2.01 V that the pump sets at
  ff_hot_low. At 2.3 V the locked corners gave 67.7, 66.4, 62.7 and 70.5 dB
  (tt, ss_cold, ss_hot, ff_cold).
* The level shifter's output with vdd12 absent was 2.65 to 3.12 V from the
  DC operating point at every corner and crossing (KLOVAN design failures
  met, section 22). It is now under 1 uV.
