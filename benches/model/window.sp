* ----------------------------------------------------------------------------
* window.sp: window trip points, hysteresis and flag delay
* ----------------------------------------------------------------------------

Vdd    vdd33  0 {vdd}
Vdd12  vdd12  0 {vdd12}
Von    on     0 {vdd}
Vref   vref_s 0 1.2
Rref   vref_s vref 100
Vlow   low    0 0

* S: the output swept by a source, for the trip points
Vout   out    0 -1.6
XCS    low low out low vref on tap ref06 thr_hi thr_lo vdd33 0 klovan_core
XBS    on ib1 ib2 ib3 ib4 vdd33 0 klovan_bias
XWS    tap thr_hi thr_lo ib3 on hi lo hold vdd33 vdd12 0 klovan_window
XFH    fh hi vdd12 0 sg13g2_buf_1
XFL    fl lo vdd12 0 sg13g2_buf_1

* H and L: the output ramped at 20 mV/us through 1 kOhm onto the rated
* load, as in a start-up, for the delay of each flag: -1.35 to -1.55 V from
* 1 us (hi falls), and -1.65 to -1.85 V from 3 us (lo rises), wide enough
* for a mismatch sample's trip. Each starts from its operating point,
* because a fast step of the output raises lo early.
Vrh    drh    0 pwl(0 -1.35 1u -1.35 11u -1.55)
Rrh    drh    outh 1k
Clh    outh   0 1n
Rlh    outh   0 400k
XCH    low low outh low vref on taph ref06h thr_hih thr_loh vdd33 0 klovan_core
XWH    taph thr_hih thr_loh ib4 on hid lod_h holdh vdd33 vdd12 0 klovan_window
XGH    gh hid vdd12 0 sg13g2_buf_1
XGH2   gh2 lod_h vdd12 0 sg13g2_buf_1
Vrl    drl    0 pwl(0 -1.65 3u -1.65 13u -1.85)
Rrl    drl    outl 1k
Cll    outl   0 1n
Rll    outl   0 400k
XBL    on ibl1 ibl2 ibl3 ibl4 vdd33 0 klovan_bias
XCL    low low outl low vref on tapl ref06l thr_hil thr_lol vdd33 0 klovan_core
XWL    tapl thr_hil thr_lol ibl3 on hid_l lod holdl vdd33 vdd12 0 klovan_window
XGL    gl lod vdd12 0 sg13g2_buf_1
XGL2   gl2 hid_l vdd12 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save all

* output down from -1.25 to -1.95 V, then back up
dc vout -1.95 -1.25 0.5m
let hi_up = v(hi)
let lo_up = v(lo)
wrdata window_up.txt hi_up lo_up
dc vout -1.25 -1.95 -0.5m
let hi_down = v(hi)
let lo_down = v(lo)
wrdata window_down.txt hi_down lo_down

* flag delay after a step of the output
tran 1n 14u 0 10n
let out_h = v(outh)
let hi_d = v(hid)
let out_l = v(outl)
let lo_d = v(lod)
wrdata window_step.txt out_h hi_d out_l lo_d
rusage time tranpoints traniter rejected
.endc
.end
