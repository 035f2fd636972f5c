* ----------------------------------------------------------------------------
* core.sp: divider, string, injection and clamp against the output
* ----------------------------------------------------------------------------

Vdd    vdd33  0 {vdd}
Von    on     0 {vdd}
Vref   vref_s 0 1.2
Rref   vref_s vref 100
Vlow   low    0 0

* the output, swept, into two cores through their own ammeters
Vout   out    0 0
Vad    out    outd 0
Vac    out    outc 0

* D: other output at 0 V, clamp off: tap, string and divider current
XCD    low low outd low vref on tap ref06 thr_hi thr_lo vdd33 0 klovan_core
* C: other output swept, clamp on
Vgate  gate   0 0
XCC    low low outc gate vref on tapc ref06c thr_hic thr_loc vdd33 0 klovan_core

* F1, F2: each flying capacitor, driven from its driver side with its
* pumped node held, for C_1 and C_2
Vf1    cf1    0 dc 0 ac 1
XF1    cf1 low low low vref on tapf1 ref06f1 thr_hif1 thr_lof1 vdd33 0 klovan_core
Vn11   xf1.n1 0 0
Vn21   xf1.n2 0 0
Vf2    cf2    0 dc 0 ac 1
XF2    low cf2 low low vref on tapf2 ref06f2 thr_hif2 thr_lof2 vdd33 0 klovan_core
Vn12   xf2.n1 0 0
Vn22   xf2.n2 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save all

* flying capacitors at 1 MHz
ac lin 1 1meg 1meg
let c1_pf = abs(imag(i(vn11)))/(2*pi*1meg)*1e12
let c2_pf = abs(imag(i(vn22)))/(2*pi*1meg)*1e12
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"

* divider and string, output -1.9 to 0.2 V
dc vout -1.9 0.2 10m
let tap_v = v(tap)
let ref06_v = v(ref06)
let thr_hi_v = v(thr_hi)
let thr_lo_v = v(thr_lo)
let iinj = i(vad)
wrdata core_divider.txt tap_v ref06_v thr_hi_v thr_lo_v iinj

* clamp current, output -1.8 to 0 V at gate levels -1.8 to -0.6 V
dc vout -1.8 0 20m vgate -1.8 -0.6 0.3
let iclamp = i(vad) - i(vac)
let gate_v = v(gate)
wrdata core_clamp.txt gate_v iclamp
.endc
.end
