* ----------------------------------------------------------------------------
* core.sp: pump core alone, output held at -1.600 V
* ----------------------------------------------------------------------------

.include design/klovan_core.sp

* ----------------------------------------------------------------------------
* Supplies, reference and switch
* ----------------------------------------------------------------------------

vdd    vdd33  0      {vdd}
vrefs  vrefs  0      1.2
rref   vrefs  vref   100
vons   ons    0      pwl(0 0 100n 0 105n {vdd})
ron    ons    on     1k

* ----------------------------------------------------------------------------
* Clocks at the rail level, output and idle neighbour
* ----------------------------------------------------------------------------

* Two phases of the clock drivers at a 2.3 V rail, 1.5 MHz, through the
* drivers' 1 kOhm. The output is held at -1.600 V through 1 kOhm, and
* the other channel's output sits at 0 V, so the clamp is off.
vc1    c1s    0      pulse(0 2.3 200n 5n 5n 323n 667n)
rc1    c1s    c1     1k
vc2    c2s    0      pulse(2.3 0 200n 5n 5n 323n 667n)
rc2    c2s    c2     1k
vout   outs   0      -1.6
rout   outs   out    1k
cload  out    0      1n
rload  out    0      400k

xcore  c1 c2 out 0 vref on tap ref06 thr_hi thr_lo vdd33 0 klovan_core

* ----------------------------------------------------------------------------
* Tap error and window thresholds over the last five periods
* ----------------------------------------------------------------------------

.control
tran 1n 12u 0 10n
meas tran tap_v avg v(tap) from=8.665u to=12u
meas tran ref_v avg v(ref06) from=8.665u to=12u
meas tran hi_v avg v(thr_hi) from=8.665u to=12u
meas tran lo_v avg v(thr_lo) from=8.665u to=12u
meas tran out_v avg v(out) from=8.665u to=12u
meas tran tap_pp pp v(tap) from=8.665u to=12u
* output that would null the tap against each reference
let err_mv = 1000 * (out_v - 14 / 3 * (tap_v - ref_v) + 1.6)
let trip_hi_mv = 1000 * (out_v - 14 / 3 * (tap_v - hi_v))
let trip_lo_mv = 1000 * (out_v - 14 / 3 * (tap_v - lo_v))
let thr_hi_mv = 1000 * hi_v
let thr_lo_mv = 1000 * lo_v
let ref06_mv = 1000 * ref_v
let tap_ripple_mv = 1000 * tap_pp
print err_mv trip_hi_mv trip_lo_mv thr_hi_mv thr_lo_mv ref06_mv tap_ripple_mv
rusage time tranpoints traniter rejected
.endc
.end
