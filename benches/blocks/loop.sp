* ----------------------------------------------------------------------------
* loop.sp: one channel from -1.600 V with a 4 to 8 uA step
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
Ist   0     out pwl(0 0 50u 0 50.005u 4u)

XE tap ref06 ctrl start hold ib en vdd33 0 klovan_ea
XD ctrl start en ph1 ph2 c1 c2 vdd33 0 klovan_drv
XC c1 c2 out other vref on tap ref06 thr_hi thr_lo vdd33 0 klovan_core
XW tap thr_hi thr_lo ibw on hi lo hold vdd33 vdd12 0 klovan_window
.ic v(out)=-1.6

.control
save v(out) v(ctrl) v(start) v(xe.cz) v(xd.rail) v(hold) v(tap) v(xe.d1)
tran 5n 110u uic
set wr_singlescale
set numdgt=16
set wr_vecnames
wrdata loop.txt v(out) v(ctrl) v(start) v(xe.cz) v(xd.rail) v(hold) v(tap) v(xe.d1)
meas tran vout_4u_v avg v(out) from=40u to=50u
meas tran vout_8u_v avg v(out) from=100u to=110u
meas tran dip_min_v min v(out) from=50u to=110u
meas tran ctrl_4u_v avg v(ctrl) from=40u to=50u
meas tran d1_4u_v avg v(xe.d1) from=40u to=50u
meas tran start_4u_v avg v(start) from=40u to=50u
let dip_mv = 1000*(dip_min_v - vout_4u_v)
print vout_4u_v vout_8u_v dip_mv ctrl_4u_v d1_4u_v start_4u_v
.endc
.end
