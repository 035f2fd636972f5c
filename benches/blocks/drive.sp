* ----------------------------------------------------------------------------
* drive.sp: full series current from an overdriven amplifier
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, phases and held output
* ----------------------------------------------------------------------------

vsup   vdd33  0      {vdd}
ven    en     0      {vdd}
von    on     0      {vdd}
vhold  hold   0      0
vidle  idle   0      {vdd}
voth   other  0      0
vrs    vrefs  0      1.2
rrs    vrefs  vref   100

* 1.5 MHz phases, as in pump.sp
vph1   ph1    0      pulse(0 {vdd} 0 5n 5n 313n 667n)
vph2   ph2    0      pulse(0 {vdd} 333n 5n 5n 313n 667n)

* out at 0 V for 30 periods, then at -1.600 V
vout   out    0      pwl(0 0 20.01u 0 20.51u -1.6)

* ----------------------------------------------------------------------------
* Amplifier, 100 mV of overdrive
* ----------------------------------------------------------------------------

vinn   inn    0      0.6
vinp   inp    0      0.7
xbias  on  ib_a  vdd33  vdd33  vdd33  vdd33  0  klovan_bias
xe     inp  inn  ctrl  start  hold  ib_a  en  vdd33  0  klovan_ea

* ----------------------------------------------------------------------------
* Drive and pump
* ----------------------------------------------------------------------------

xd     ctrl  start  en  ph1  ph2  c1  c2  vdd33  0  klovan_drv
xc     c1  c2  out  other  vref  on  tap  ref06  thr_hi  thr_lo  vdd33  0  klovan_core

.control
* The series current is read from the mirror's output devices, because the
* rail clamp takes part of it before the pump.
save v(ctrl) v(xd.rail) @n.xd.xms1.nsg13_hv_pmos[ids] @n.xd.xms2.nsg13_hv_pmos[ids] @n.xd.xms3.nsg13_hv_pmos[ids]
+ @n.xd.xms4.nsg13_hv_pmos[ids] @n.xd.xms5.nsg13_hv_pmos[ids] @n.xd.xms6.nsg13_hv_pmos[ids]
tran 2n 40.02u
let iseries = @n.xd.xms1.nsg13_hv_pmos[ids] + @n.xd.xms2.nsg13_hv_pmos[ids] + @n.xd.xms3.nsg13_hv_pmos[ids]
let iseries = iseries + @n.xd.xms4.nsg13_hv_pmos[ids] + @n.xd.xms5.nsg13_hv_pmos[ids] + @n.xd.xms6.nsg13_hv_pmos[ids]

* nine whole periods before each change of out
meas tran ctrl_a avg v(ctrl) from=14.007u to=20.01u
meas tran is_a   avg iseries from=14.007u to=20.01u
meas tran ctrl_b avg v(ctrl) from=34.017u to=40.02u
meas tran is_b   avg iseries from=34.017u to=40.02u

let is_a_ua = is_a*1e6
let is_b_ua = is_b*1e6
echo "with out at 0 V"
echo "ctrl_max_v = $&ctrl_a"
echo "iseries_ua = $&is_a_ua"
echo "with out at -1.6 V"
echo "ctrl_max_v = $&ctrl_b"
echo "iseries_ua = $&is_b_ua"
.endc

.end
