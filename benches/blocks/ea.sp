* ----------------------------------------------------------------------------
* ea.sp: one channel started from 0 V on ideal phases
* ----------------------------------------------------------------------------

Vdd   vdd33 0 {vdd}
Vdd12 vdd12 0 {vdd12}
Vph1  ph1   0 pulse(0 {vdd} 100n 5n 5n 313n 667n)
Vph2  ph2   0 pulse(0 {vdd} 433n 5n 5n 313n 667n)
Ven   ens   0 pwl(0 0 1u 0 1.005u {vdd})
Ren   ens   en 1k
Vrs   vrefs 0 1.2
Rrs   vrefs vref 100
Von   on    0 {vdd}
Voth  other 0 0
Ib    ib    0 1u
Ibw   ibw   0 1u
RL    out   0 400k
CL    out   0 1n

XE tap ref06 ctrl start hold ib en vdd33 0 klovan_ea
XD ctrl start en ph1 ph2 c1 c2 vdd33 0 klovan_drv
XC c1 c2 out other vref on tap ref06 thr_hi thr_lo vdd33 0 klovan_core
XW tap thr_hi thr_lo ibw on hi lo hold vdd33 vdd12 0 klovan_window
.ic v(out)=0

.control
save v(out) v(ctrl) v(start) v(xe.cz) v(xd.rail) v(hold)
tran 5n 160u uic
set wr_singlescale
set numdgt=16
set wr_vecnames
wrdata ea_waves.txt v(out) v(ctrl) v(start) v(xe.cz) v(xd.rail) v(hold)
meas tran vout_end_v avg v(out) from=150u to=160u
meas tran vout_min_v min v(out) from=1u to=160u
meas tran rail_max_v max v(xd.rail) from=1u to=160u
meas tran t_cross_s when v(out)=-1.568 fall=1
meas tran t_release_s when v(hold)=1.5 fall=last
let overshoot_mv = -1000*(vout_min_v + 1.6)
let t_cross_us = 1e6*t_cross_s
let t_release_us = 1e6*t_release_s
print vout_end_v overshoot_mv rail_max_v t_cross_us t_release_us
.endc
.end
