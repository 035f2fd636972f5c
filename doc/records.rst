.. --------------------------------------------------------------------------
.. records.rst: light-load and restart records outside CI
.. --------------------------------------------------------------------------

===========================
KLOVAN records outside CI
===========================

Each output is rated for 400 kOhm in parallel with 1 nF, and the rows of the
specification hold at that load. The pump can only pull charge out of the
output, so an excursion past -1.600 V returns only through the load resistor
and the divider. With no resistive load the divider's 0.23 uA is left, about
0.23 mV per microsecond on 1 nF. Channel A was therefore run once with two
lighter loads, and restarted after a shorter and a longer power-down than the
35 us of the sign-off, on the schematic and outside CI. No row judges these
runs, and their figures are recorded here for the datasheet.

1. Runs
=======

Each record is a command bench in benches/records.toml, which includes the
sign-off configuration and adds only these benches. The following table gives
the benches. The light load replaces RLA and CLA of the macro fixture by
alter before the transient, and the load of channel B stays rated.

============  ================  ==========================================  ================  ===============
Bench         Load on out_a     Event                                       Corners           Run after event
============  ================  ==========================================  ================  ===============
open_start    1 nF alone        pd released at 1 us, both outputs from 0 V  tt, ff_cold       400 us
half_start    0.5 nF, 400 kOhm  pd released at 1 us, both outputs from 0 V  tt, ff_cold       400 us
open_restart  1 nF alone        pd high from 5 to 40 us, then released      tt, ff_cold       400 us
half_restart  0.5 nF, 400 kOhm  pd high from 5 to 40 us, then released      tt, ff_cold       400 us
restart_20    rated             pd high from 5 to 25 us, then released      ss_cold, ff_cold  110 us
restart_60    rated             pd high from 5 to 65 us, then released      ss_cold, ff_cold  110 us
============  ================  ==========================================  ================  ===============

The restarts begin with channel A regulating from the typed start values of
the command benches, which were settled at the rated load. The light load acts
from 0 s, 5 us before the power-down. For 1 nF alone RLA is set to
1e15 Ohm. The sign-off's rshunt of 1e11 Ohm on every node then still draws
16 pA from the output, which is negligible beside the divider. A run that
ngspice stops with 'timestep too small' is repeated with the clock started
157 ns later, up to three times, as for the mismatch samples (KLOVAN design
failures met, section 21).

All twelve runs are made by the first command below, four at a time, each
with ngspice on one thread. The second keeps build/ untouched.

::

    make records
    make records RECORDS_OUT=/tmp/records/run

The figures below come from the second command on the working tree of commit
bba1270, uncommitted. The design files were the same before and after the
runs. The four open_start and open_restart runs started with uic from their
typed nodes, as the command benches did at that time, and the other eight
from the operating point solved with the typed nodes held, as they do now
(KLOVAN design failures met, section 23). The runs moved the clock of a
rerun by alter on the clock source. The same rerun now comes from
klovan.bench, with the clock delay as a parameter of the fixture, and no
record was run again after that change. The twelve runs that give the figures took 7271 CPU s, 6306 of them in
the 400 us runs (707 to 862 s each) and 966 in the rated-load restarts (223 to
255 s each). half_start at ff_cold stopped at 50.8 us and finished with the
clock started at 257 ns instead of 100 ns. Every other run finished at the
first attempt. In that make run restart_20 at ss_cold reached its end, but its
script stopped while finding the rise of pd, because it read the last time
point before the release, which lies on the falling edge and was 0.595 V at
vdd12 = 1.14 V. The script now looks for the rise up to 1 us before the
release, and that run was repeated alone with the same command. On the saved
tables of the other five restarts the mended script gives the same figures,
apart from a power-down read 1 ns shorter.

2. Figures
==========

Every figure is taken from the cycle average of out_a over the 667 ns clock
period. The output is settled when its cycle average moves at most 1 mV over
the last 20 us of the run. The final output is the last cycle average, and
the span is the peak-to-peak of the cycle average over the last 50 us. The
overshoot is the largest excursion of the cycle average past -1.600 V after
the event. The time to 2 % runs from the event until the cycle average stays
within 2 % of the final output, and the settling time from the event until
the settling test is first met. Every run settled, and no figure needed
-1.600 V as its reference in place of the final output.

3. Light loads
==============

The following table gives the light-load runs. Each row comes from its bench
and corner on the working tree of commit bba1270, uncommitted.

============  =======  =========  ===============  ===============  =========  =========  ==========
Bench         Corner   Final      Moved in last    Span in last     Overshoot  Time to    Settling
                       (mV)       20 us (mV)       50 us (mV)       (mV)       2 % (us)   time (us)
============  =======  =========  ===============  ===============  =========  =========  ==========
open_start    tt       -1600.8    0.55             1.50             33.6       71.5       331.7
open_start    ff_cold  -1601.1    0.09             0.19             35.6       72.5       309.2
open_restart  tt       -1600.9    0.52             1.37             44.1       81.3       333.0
open_restart  ff_cold  -1601.1    0.10             0.20             46.9       78.0       295.8
half_start    tt       -1600.8    0.05             0.06             14.9       28.7       82.2
half_start    ff_cold  -1600.8    0.02             0.02             25.8       26.4       74.6
half_restart  tt       -1600.9    0.03             0.06             13.6       7.3        58.7
half_restart  ff_cold  -1600.8    0.01             0.02             24.7       7.2        54.2
============  =======  =========  ===============  ===============  =========  =========  ==========

With 1 nF alone the output overshoots by 33.6 to 46.9 mV and comes back at
the divider's rate, and it is settled only 296 to 333 us after the event. At
tt it still moved 0.5 mV in the last 20 us of the run, within the settling
test but not yet at rest. At that load the overshoot after a restart is about
11 mV larger than after a start from 0 V. With 0.5 nF and 400 kOhm the output settled
within 83 us, and the overshoot stayed at or below the 25.8 mV that the
rated load gives at ff_cold in the start-up bench (CI run of commit f7ba5aa).
The loop's stability margin at 0.5 nF was not measured.

4. Restarts
===========

The following table gives the restarts at the rated load. Each row comes from
its bench and corner on the working tree of commit bba1270, uncommitted.

============  ==========  =======  =========  =========  =========  ==========
Bench         Power-down  Corner   Overshoot  Final      Time to    Settling
              (us)                 (mV)       (mV)       2 % (us)   time (us)
============  ==========  =======  =========  =========  =========  ==========
restart_20    20          ss_cold  23.8       -1600.9    3.7        45.2
restart_20    20          ff_cold  19.5       -1600.8    3.9        49.8
restart_60    60          ss_cold  3.7        -1600.9    11.8       60.8
restart_60    60          ff_cold  25.4       -1600.8    12.5       62.5
============  ==========  =======  =========  =========  =========  ==========

Each restart overshoots by at most 25.4 mV, within the 50 mV that the
project's own row holds after 35 us of power-down, and settles within 63 us
of the release. The time to 2 % grows with the power-down, from under 4 us
after 20 us to about 12 us after 60 us, because the output decays further
toward 0 V while pd is high.

5. Load range
=============

The load range of each output is 1 nF, with a resistive load from 400 kOhm
to open (KLOVAN datasheet, section 3). With 1 nF alone, after a start from
0 V or a restart after 35 us of power-down, the output overshoots -1.600 V
by up to 46.9 mV, stays within 2 % of its final value from 81.3 us after
the event at the latest, and is settled (cycle average moving at most 1 mV
in 20 us) 333 us after the event at the latest. These figures hold at tt
and ff_cold (open_start and open_restart, working tree of commit bba1270,
uncommitted).
