* ----------------------------------------------------------------------------
* pump.sp: pump current against control voltage, output held
* ----------------------------------------------------------------------------

.param tstep=15u
Vdd  vdd33 0 {vdd}
Vph1 ph1 0 pulse(0 {vdd} 0 5n 5n 313n 667n)
Vph2 ph2 0 pulse(0 {vdd} 333n 5n 5n 313n 667n)
Ven  en 0 {vdd}
Vctl ctrl 0 pwl(0 0.6 {tstep} 0.6 {tstep+1n} 0.7 {2*tstep} 0.7 {2*tstep+1n} 0.8 {3*tstep} 0.8 {3*tstep+1n} 0.9 {4*tstep} 0.9 {4*tstep+1n} 1.0 {5*tstep} 1.0 {5*tstep+1n} 1.1 {6*tstep} 1.1 {6*tstep+1n} 1.2 {7*tstep} 1.2)
Vout out 0 -1.6
Vref vref 0 1.2
Von  on 0 {vdd}
Voth other 0 0
XD ctrl start en ph1 ph2 c1 c2 vdd33 0 klovan_drv
XC c1 c2 out other vref on tap ref06 thr_hi thr_lo vdd33 0 klovan_core

.control
tran 2n 105u

* one point a step, the last 7 periods before the next step
let k = 1
while k <= 7
  let t2 = k*15u - 0.333u
  let t1 = t2 - 4.667u
  meas tran iout avg i(vout) from=$&t1 to=$&t2
  meas tran idd avg i(vdd) from=$&t1 to=$&t2
  meas tran vrail avg v(xd.rail) from=$&t1 to=$&t2
  meas tran vn1max max v(xc.n1) from=$&t1 to=$&t2
  let ctl = 0.5 + 0.1*k
  let iout_ua = -iout*1e6
  let idd_ua = -idd*1e6
  echo "at ctrl $&ctl V"
  echo "iout_ua = $&iout_ua"
  echo "idd_ua = $&idd_ua"
  echo "rail_v = $&vrail"
  echo "n1_max_v = $&vn1max"
  let k = k + 1
end

meas tran vstart find v(start) at=100u
meas tran vtap find v(tap) at=100u
meas tran vref06 find v(ref06) at=100u
echo "start_v = $&vstart"
echo "tap_v = $&vtap"
echo "ref06_v = $&vref06"
.endc
.end
