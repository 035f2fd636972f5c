* ----------------------------------------------------------------------------
* loop.sp: one channel enabled with its output at -1.600 V
* ----------------------------------------------------------------------------

Vdd  vdd33 0 {vdd}
Vph1 ph1 0 pulse(0 {vdd} 0 5n 5n 313n 667n)
Vph2 ph2 0 pulse(0 {vdd} 333n 5n 5n 313n 667n)
Ven  ens 0 pwl(0 0 1u 0 1.005u {vdd})
Ren  ens en 1k
Vrs  vrefs 0 1.2
Rrs  vrefs vref 100
Von  on 0 {vdd}
Voth other 0 0
Ib   ib 0 1u
RL   out 0 400k
CL   out 0 1n
XE tap ref06 ctrl start ib en vdd33 0 klovan_ea
XD ctrl start en ph1 ph2 c1 c2 vdd33 0 klovan_drv
XC c1 c2 out other vref on tap ref06 thr_hi thr_lo vdd33 0 klovan_core
.ic v(out)=-1.6

.control
save v(out) v(ctrl) v(start) v(xe.cz) v(xd.rail) v(xe.hold) v(tap) v(ref06) v(xe.d1) v(xd.gd) @n.xc.xd1.nsg13_hv_pmos[ijd] @n.xc.xd2.nsg13_hv_pmos[ijs]
tran 5n 100u uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(out) v(ctrl) v(start) v(xe.cz) v(xd.rail) v(xe.hold) v(tap) v(ref06) v(xe.d1) v(xd.gd)
let ibulk1 = @n.xc.xd1.nsg13_hv_pmos[ijd] + @n.xc.xd2.nsg13_hv_pmos[ijs]
meas tran ibulk1_avg avg ibulk1 from=80u to=100u
meas tran start_v find v(start) at=4u
meas tran ctrl_end avg v(ctrl) from=90u to=100u
meas tran vout_min min v(out) from=1u to=100u
meas tran vout_max max v(out) from=1u to=100u
meas tran vout_end avg v(out) from=90u to=100u
.endc
.end
