.. --------------------------------------------------------------------------
.. stress.rst: blocking voltage of the pump's transfer devices
.. --------------------------------------------------------------------------

======================
KLOVAN device stress
======================

Each channel's pump core has three diode-connected sg13_hv_pmos transfer
devices (w = 20 um, l = 0.5 um, ng = 4), with every n-well tied to vss. D1
conducts from n1 to vss, D2 from n2 to n1 and D3 from the output to n2. In the
phase where D1 and D3 conduct, D2 blocks n1 - n2 = Vd1 + Vd3 + abs(out), plus
the ripple of the two flying capacitors (about 2 I T / C). D2's gate sits on
n1, so the whole blocking voltage appears from gate to drain.

D1 conducts with its source Vd1 above its grounded well. D3 conducts from the
output at -1.600 V, 1.6 V below its grounded well, and the body effect raises
its drop to about 1 V even at 10 nA. D2's voltage therefore never falls below
1.6 V + Vd1 + Vd3 with both drops taken near zero current, and it rises with
the current that the pump transfers.

1. Floor of the blocking voltage
================================

Bench blk_diode forces a current through one copy of D1 and one copy of D3,
with the sizes, terminal order and grounded wells of the core, and holds the
conducting terminal of the D3 copy at -1.600 V. Each point is a DC operating
point at 10 nA, 1 uA or 10 uA. D2's voltage at 10 nA is taken as its floor,
and the ripple is not included.

The following table gives the drops and D2's voltage at each corner. Every
figure comes from bench blk_diode at the corner of its column, run in a clone
of commit bba1270 with the bench added to the sign-off configuration.

==============================  =======  =======  =======  =======
Figure (V)                      tt       ss_cold  ss_hot   ff_cold
==============================  =======  =======  =======  =======
Vd1 at 10 nA (vd1_v)            0.250    0.370    0.173    0.299
Vd3 at 10 nA (vd3_v)            0.987    1.156    0.940    1.002
D2 floor (d2_floor_v)           2.837    3.127    2.713    2.901
Vd1 at 1 uA (vd1_1ua_v)         0.374    0.468    0.327    0.397
Vd3 at 1 uA (vd3_1ua_v)         1.150    1.287    1.146    1.130
D2 at 1 uA (d2_at_1ua_v)        3.124    3.355    3.073    3.127
Vd1 at 10 uA (vd1_10ua_v)       0.462    0.545    0.431    0.472
Vd3 at 10 uA (vd3_10ua_v)       1.279    1.400    1.299    1.240
D2 at 10 uA (d2_at_10ua_v)      3.341    3.545    3.330    3.312
==============================  =======  =======  =======  =======

The table shows that D2's voltage rises by 0.11 to 0.18 V for each decade of
current between 10 nA and 1 uA, and by 0.18 to 0.26 V for each decade between
1 and 10 uA, the most at ss_hot.

The SG13G2 Process Specification, section 2.5 (HV-PMOS), rates VGS of the
device at 3.3 V at most, at 27 C for L of 0.5 um or more. The rating is given
at 27 C only, and every corner is compared with it. The kit's model warnings
(3.0 V and 1.6 V, switched by SWSOA) are not the rating.

The floor stays below the rating at every corner, by 0.17 V at ss_cold and by
0.40 to 0.59 V at the others. At 1 uA D2 exceeds the rating at ss_cold
(3.355 V), and at 10 uA at every corner (3.312 to 3.545 V). The ripple
estimate 2 I T / C adds about 0.18 V at the 4 uA of the 400 kOhm bench load,
with 30 pF flying capacitors and the 667 ns clock period.

Most of the floor is forced by the specified topology, two diode-connected
stages with grounded wells and an output at -1.6 V. It holds the 1.6 V of the
output and D3's drop, which the body effect of a well 1.6 V above its source
raises to about 1 V. At ss_cold the floor lies 0.17 V under the rating, and
the ripple estimate alone takes that margin. Wider diodes lower only the part
that rises with current. A diode twice as wide carries each current at half
the density, which lowers D2's voltage by 0.03 to 0.05 V at 10 nA and by 0.06
to 0.08 V between 1 and 10 uA. The excess in regulation is stated with its
size, corner and duration in section 2.

2. Settled and burst figures of the macro benches
=================================================

The macro benches record the largest voltage across any device pair of the
pump and clamp (vstress_v) over the settled window of regulation, the last
20 us of each run, and apart from it the largest of the whole run
(vstress_burst_v), with the time that it stays above the settled value
(vstress_burst_us). The burst comes from the enable, the start, the restart
or the swap that the bench makes, while the rail clamp holds the rail above
its regulated level. The pair was read in four runs of the same benches on
the working tree of commit bba1270 (steady at tt and ss_cold, swap at
ss_cold, powerdown at ff_cold), and in each the largest pair, settled and in
the burst, was D2's (n2 to n1).

The following table gives the figures for each bench and corner, from the
CI run of commit 64d0fc9.

=========  =======  ===========  =========  ==========
Bench      Corner   Settled (V)  Burst (V)  Burst (us)
=========  =======  ===========  =========  ==========
steady     tt       3.42         3.82       1.7
steady     ss_cold  3.63         4.04       1.9
steady     ss_hot   3.48         3.79       0.9
steady     ff_cold  3.37         3.82       2.1
startup    tt       3.40         3.79       5.1
startup    ss_cold  3.63         4.01       2.8
startup    ss_hot   3.48         3.81       2.7
startup    ff_cold  3.37         3.80       4.4
swap       tt       3.42         3.79       5.2
swap       ss_cold  3.64         4.02       2.7
swap       ss_hot   3.48         3.82       3.3
swap       ff_cold  3.40         3.81       4.1
powerdown  tt       3.41         3.79       3.5
powerdown  ss_cold  3.63         4.03       2.2
powerdown  ss_hot   3.47         3.81       2.0
powerdown  ff_cold  3.37         3.81       3.2
=========  =======  ===========  =========  ==========

The settled figure lies 0.07 to 0.33 V above the 3.3 V rating at every corner,
the most at ss_cold (3.63 V in steady, 3.64 V in the swap). Each enable,
start, restart or swap adds a burst of 3.79 to 4.04 V, above the settled value
for 0.9 to 5.2 us. The datasheet will state both with their corners and
durations.
