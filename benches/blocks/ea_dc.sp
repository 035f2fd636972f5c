* ----------------------------------------------------------------------------
* ea_dc.sp: klovan_ea DC gain and offset at regulation
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------

vsup   vdd33  0      {vdd}
ven    en     0      {vdd}
von    on     0      {vdd}
vhold  hold   0      0
vph    ph     0      {vdd}
voth   other  0      0
vrs    vrefs  0      1.2
rrs    vrefs  vref   100

xbias  on  ib_a  ib_b  vdd33  vdd33  vdd33  0  klovan_bias

* ----------------------------------------------------------------------------
* Closed loop, pump replaced by its DC stand-in
* ----------------------------------------------------------------------------

* The rail is held just below the rail clamp's knee at every corner, so the
* series current is the pump's own. With the pump running the rail sits at
* 2.0 to 2.35 V. The rail source takes the current that would reach the
* pump, and a current-fed pump delivers half of that into the output, which
* the F source draws.
xe     tap  ref06  ctrl  start  hold  ib_a  en  vdd33  0  klovan_ea
xd     ctrl  start  en  ph  ph  c1  c2  vdd33  0  klovan_drv
vrail  xd.rail  0  2.0
xc     c1  c2  out  other  vref  on  tap  ref06  thr_hi  thr_lo  vdd33  0  klovan_core
fpump  out  0  vrail  0.5
rl     out  0  400k

* ----------------------------------------------------------------------------
* Open-loop copy on the same reference and bias
* ----------------------------------------------------------------------------

xeo    inpo  ref06  ctrlo  start  hold  ib_b  en  vdd33  0  klovan_ea
eo     inpo  ref06  diff   0  1
vdiff  diff  0  0

.control
* The closed loop is solved again at every sweep point and does not move.

* coarse sweep for the input that gives the regulating ctrl
dc vdiff -60m 60m 0.2m
let ctrl_reg = v(ctrl)[0]
let slope    = deriv(v(ctrlo))
meas dc vd_coarse when v(ctrlo)=ctrl_reg cross=1
meas dc a_coarse find slope when v(ctrlo)=ctrl_reg cross=1
let vd_reg = vd_coarse
let gain   = a_coarse

* Two passes of a step of about 20 mV of ctrl either side, so that the DC
* tolerance of each solution stays small against the step.
repeat 2
  let step = 0.02/abs(gain)
  if step > 1m
    let step = 1m
  end
  let lo = vd_reg - step
  let hi = vd_reg + step
  dc vdiff $&lo $&hi $&step
  let n        = length(v(ctrlo))
  let gain     = (v(ctrlo)[n-1] - v(ctrlo)[0])/(v(diff)[n-1] - v(diff)[0])
  let middle   = (v(ctrlo)[n-1] + v(ctrlo)[0])/2
  let ctrl_reg = v(ctrl)[0]
  let vd_reg   = (v(diff)[n-1] + v(diff)[0])/2 + (ctrl_reg - middle)/gain
end

let gain_db       = 20*log10(gain)
let offset_mv     = vd_reg*1e3
let offset_out_mv = offset_mv*14/3
let ctrl_v        = ctrl_reg
let d1_v          = v(xe.d1)[0]
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"
echo "offset_out_mv = $&offset_out_mv"
echo "ctrl_v = $&ctrl_v"
echo "d1_v = $&d1_v"
.endc

.end
