* ----------------------------------------------------------------------------
* swap.sp: two channels on ideal phases, swap at 20 us
* ----------------------------------------------------------------------------
.include design/klovan_channel.sp

Vdd  vdd33 0 {vdd}
Vdd12 vdd12 0 {vdd12}
Vph1 ph1 0 pulse(0 {vdd} 100n 5n 5n 313n 667n)
Vph2 ph2 0 pulse(0 {vdd} 433n 5n 5n 313n 667n)
Vena ena 0 pwl(0 0 1u 0 1.005u {vdd} 20u {vdd} 20.005u 0)
Venb enb 0 pwl(0 0 20.1u 0 20.105u {vdd})
Vrs  vrefs 0 1.2
Rrs  vrefs vref 100
Von  on 0 {vdd}
Ib1 ib1 0 1u
Ib2 ib2 0 1u
Ib3 ib3 0 1u
Ib4 ib4 0 1u
RLA  outa 0 400k
CLA  outa 0 1n
RLB  outb 0 400k
CLB  outb 0 1n
XCA ph1 ph2 ena on vref ib1 ib2 outb outa hia loa vdd33 vdd12 0 klovan_channel
XCB ph1 ph2 enb on vref ib3 ib4 outa outb hib lob vdd33 vdd12 0 klovan_channel
.ic v(outa)=-1.6 v(outb)=0.037
.control
save v(outa) v(outb) v(xcb.ctrl) v(xcb.xdrv.rail) v(xcb.hold) v(xca.ctrl) v(hia) v(loa) v(hib) v(lob)
tran 5n 300u uic
set wr_singlescale
set numdgt=16
set wr_vecnames
wrdata swap_waves.txt v(outa) v(outb) v(xcb.ctrl) v(xcb.xdrv.rail) v(xcb.hold) v(hia) v(loa) v(hib) v(lob)
meas tran t_idle_s when v(outa)=-0.02 rise=1
meas tran t_new_s when v(outb)=-1.568 fall=1
meas tran vout_new_v avg v(outb) from=280u to=300u
meas tran vout_old_v avg v(outa) from=280u to=300u
let t_idle_us = 1e6*(t_idle_s - 20u)
let t_new_us = 1e6*(t_new_s - 20u)
print t_idle_us t_new_us vout_new_v vout_old_v
.endc
.end
