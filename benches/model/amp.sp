* ----------------------------------------------------------------------------
* amp.sp: amplifier current, swing, compensation, clamp and start timing
* ----------------------------------------------------------------------------

Vdd    vdd33  0 {vdd}
Von    on     0 {vdd}
Ven    en     0 {vdd}
Vlow   low    0 0
Vhigh  high   0 {vdd}

* inputs: inn at 0.6 V, inp = inn + dv (swept)
Vinn   inn    0 0.6
Vdv    dv     0 0
Einp   inp    inn dv 0 1

* one bias for the four amplifiers of the sweeps
XB     on ib1 ib2 ib3 ib4 vdd33 0 klovan_bias

* a drive for each amplifier, for its start replica (each amplifier's
* anti-windup replica loads it), and on W and T the transconductor on ctrl
XD1    low start1 en low low c1a c2a vdd33 0 klovan_drv
XD2    low start2 en low low c1b c2b vdd33 0 klovan_drv
XD3    low start3 en low low c1c c2c vdd33 0 klovan_drv
XDW    ctrlw startw en low low c1w c2w vdd33 0 klovan_drv
XDT    ctrlt startt en low low c1t c2t vdd33 0 klovan_drv
Vr1    xd1.rail 0 2.3
Vr2    xd2.rail 0 2.3
Vr3    xd3.rail 0 2.3
Vrw    xdw.rail 0 2.3
Vrt    xdt.rail 0 2.3

* G: ctrl held, output current against dv, at three ctrl levels
XG1    inp inn ctrl1 start1 low ib1 en vdd33 0 klovan_ea
Vc1    ctrl1 0 dc 0.6
XG2    inp inn ctrl2 start2 low ib2 en vdd33 0 klovan_ea
Vc2    ctrl2 0 dc 0.9 ac 1
XG3    inp inn ctrl3 start3 low ib3 en vdd33 0 klovan_ea
Vc3    ctrl3 0 dc 1.2

* W: ctrl free, released (hold low), for the anti-windup clamp on cz
XW     inp inn ctrlw startw low ib4 en vdd33 0 klovan_ea

* T: ctrl free, held (hold high, cz on start), for the swing against inp
XBT    on ib5 ib6 ib7 ib8 vdd33 0 klovan_bias
XT     inp inn ctrlt startt high ib5 en vdd33 0 klovan_ea

* S: start timing, on and en rise at 1 us, held, inp at 0.94 V
Vons   ons    0 pwl(0 0 1u 0 1.005u {vdd})
Rons   ons    onr 1k
Vens   ens    0 pwl(0 0 1u 0 1.005u {vdd})
Rens   ens    enr 1k
Vins   ins    0 0.94
XBS    onr ibs1 ibs2 ibs3 ibs4 vdd33 0 klovan_bias
XDS    ctrls starts enr low low c1s c2s vdd33 0 klovan_drv
Vrs    xds.rail 0 2.3
XS     ins inn ctrls starts high ibs1 enr vdd33 0 klovan_ea

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save all

* compensation: admittance of ctrl at 0.9 V, dv at 0
ac dec 5 10 10meg
let yre = real(-i(vc2))
let yim = imag(-i(vc2))
let f = frequency
wrdata amp_admittance.txt yre yim

* output current against dv at three ctrl levels, and the free ctrl of W and T
dc vdv -0.3 0.5 2m
let i1 = i(vc1)
let i2 = i(vc2)
let i3 = i(vc3)
let ctrl_w = v(ctrlw)
let cz_w = v(xw.cz)
let start_w = v(startw)
let ctrl_t = v(ctrlt)
wrdata amp_sweep.txt i1 i2 i3 ctrl_w cz_w start_w ctrl_t

* start timing
tran 1n 6u 0 10n
let ctrl_s = v(ctrls)
let start_s = v(starts)
let preset_s = v(xs.preset)
let cz_s = v(xs.cz)
wrdata amp_start.txt ctrl_s start_s preset_s cz_s
rusage time tranpoints traniter rejected
.endc
.end
