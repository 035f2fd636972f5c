* ----------------------------------------------------------------------------
* ea.sp: one channel loop on ideal phases, start and load step
* ----------------------------------------------------------------------------

Vdd  vdd33 0 {vdd}
Vph1 ph1 0 pulse(0 {vdd} 0 5n 5n 313n 667n)
Vph2 ph2 0 pulse(0 {vdd} 333n 5n 5n 313n 667n)
Ven  ens 0 pwl(0 0 2u 0 2.005u {vdd})
Ren  ens en 1k
Vrs  vrefs 0 1.2
Rrs  vrefs vref 100
Von  on 0 {vdd}
Voth other 0 0
Ib   ib 0 1u
RL   out 0 400k
CL   out 0 1n
Ist  0 out pwl(0 0 200u 0 200.005u 4u)
XE tap ref06 ctrl start ib en vdd33 0 klovan_ea
XD ctrl start en ph1 ph2 c1 c2 vdd33 0 klovan_drv
XC c1 c2 out other vref on tap ref06 thr_hi thr_lo vdd33 0 klovan_core

.control
tran 5n 300u
set wr_singlescale
set wr_vecnames
wrdata ea_waves.txt v(out) v(ctrl) v(xd.rail) v(tap) v(start) v(xe.hold)
meas tran vout_end avg v(out) from=190u to=200u
meas tran ctrl_end avg v(ctrl) from=190u to=200u
meas tran t_cross when v(out)=-1.568 fall=1
print vout_end ctrl_end t_cross
.endc
.end
