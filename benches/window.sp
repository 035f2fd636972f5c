* ----------------------------------------------------------------------------
* window.sp: window trip points on a swept output
* ----------------------------------------------------------------------------

.include design/klovan_core.sp
.include design/klovan_bias.sp
.include design/klovan_window.sp

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

vdd    vdd33  0      {vdd}
vdd12  vdd12  0      {vdd12}
vrefs  vrefs  0      1.2
rref   vrefs  vref   100
von    ons    0      pwl(0 0 1u 0 1.005u {vdd})
ron    ons    on     1k

* ----------------------------------------------------------------------------
* Swept output and rated load
* ----------------------------------------------------------------------------

* The output is swept down and back up at 4 mV/us, slow against the
* divider, comparator and the 1 us source time constant, so the two
* crossings of each flag straddle its trip point by its hysteresis and
* delay alone. Levels are read on out, after the source resistance.
vout   drive  0      pwl(0 -1.2 5u -1.2 205u -2.0 405u -1.2)
rsrc   drive  out    1k
cload  out    0      1n
rload  out    0      400k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xcore  0 0 out 0 vref on tap ref06 thr_hi thr_lo vdd33 0 klovan_core
xbias  on ib1 ib2 ib3 ib4 vdd33 0 klovan_bias
xwin   tap thr_hi thr_lo ib3 on hi lo hold vdd33 vdd12 0 klovan_window

* unused bias outputs on their client diodes
xd1    ib1 ib1 vdd33 vdd33 sg13_hv_pmos w=2u l=10u
xd2    ib2 ib2 vdd33 vdd33 sg13_hv_pmos w=2u l=10u
xd4    ib4 ib4 vdd33 vdd33 sg13_hv_pmos w=2u l=10u

* flag loads
xlh    hil hi vdd12 0 sg13g2_inv_1
xll    lol lo vdd12 0 sg13g2_inv_1

.tran 50n 405u

.control
run
set wr_singlescale
set numdgt=16
set wr_vecnames
wrdata window.txt v(out) v(hi) v(lo)
let half = v(vdd12)[0]/2

* hi falls as the output passes -1.450 V going down. Flags are read from
* the start of the sweep, because hi also rises when on does.
meas tran t_hi_dn when v(hi)=$&half fall=1 td=5u
meas tran t_hi_up when v(hi)=$&half rise=1 td=5u
meas tran t_lo_dn when v(lo)=$&half rise=1 td=5u
meas tran t_lo_up when v(lo)=$&half fall=1 td=5u
meas tran v_hi_dn find v(out) at=t_hi_dn
meas tran v_hi_up find v(out) at=t_hi_up
meas tran v_lo_dn find v(out) at=t_lo_dn
meas tran v_lo_up find v(out) at=t_lo_up
meas tran iwin avg i(vdd) from=3u to=5u

let trip_hi_mv = (v_hi_dn + v_hi_up)*500
let trip_lo_mv = (v_lo_dn + v_lo_up)*500
let hyst_hi_mv = (v_hi_up - v_hi_dn)*1000
let hyst_lo_mv = (v_lo_up - v_lo_dn)*1000
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_mv = $&trip_lo_mv"
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "hyst_lo_mv = $&hyst_lo_mv"
rusage time tranpoints traniter rejected
.endc

.end
