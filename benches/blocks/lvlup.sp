* ----------------------------------------------------------------------------
* lvlup.sp: klovan_lvlup delays, static current and unpowered state
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Switching and static current
* ----------------------------------------------------------------------------

va33  a33   0     {vdd}
va12  a12   0     {vdd12}
vina  srca  0     pwl(0 0 200n 0 205n {vdd12} 1.2u {vdd12} 1.205u 0)
rina  srca  ina   1k
xa    ina   outa  outba a12 a33 0 klovan_lvlup
ca1   outa  0     100f
ca2   outba 0     100f

* ----------------------------------------------------------------------------
* vdd33 ramp with vdd12 absent
* ----------------------------------------------------------------------------

vb33  b33   0     pwl(0 0 10u {vdd})
vb12  b12   0     0
rinb  b12   inb   1k
xb    inb   outb  outbb b12 b33 0 klovan_lvlup
cb1   outb  0     100f
cb2   outbb 0     100f

* ----------------------------------------------------------------------------
* vdd33 up with vdd12 absent from the operating point
* ----------------------------------------------------------------------------

vc33  c33   0     {vdd}
vc12  c12   0     0
rinc  c12   inc   1k
xc    inc   outc  outbc c12 c33 0 klovan_lvlup
cc1   outc  0     100f
cc2   outbc 0     100f

.control
tran 0.2n 12u 0 5n
let h12 = v(a12)[0]/2
let h33 = v(a33)[0]/2

* delays, 50 % to 50 %
meas tran tpd_rise   trig v(ina) val=$&h12 rise=1 targ v(outa)  val=$&h33 rise=1
meas tran tpd_fall   trig v(ina) val=$&h12 fall=1 targ v(outa)  val=$&h33 fall=1
meas tran tpdb_fall  trig v(ina) val=$&h12 rise=1 targ v(outba) val=$&h33 fall=1
meas tran tpdb_rise  trig v(ina) val=$&h12 fall=1 targ v(outba) val=$&h33 rise=1

* static current, late in each state
meas tran i33_high   avg i(va33) from=1.0u  to=1.2u
meas tran i12_high   avg i(va12) from=1.0u  to=1.2u
meas tran i33_low    avg i(va33) from=10u   to=12u
meas tran i12_low    avg i(va12) from=10u   to=12u

* unpowered outputs
meas tran vout_ramp  find v(outb)  at=12u
meas tran voutb_ramp find v(outbb) at=12u
meas tran vout_op    find v(outc)  at=0
meas tran voutb_op   find v(outbc) at=0

let tpd_rise_ns    = tpd_rise*1e9
let tpd_fall_ns    = tpd_fall*1e9
let tpd_skew_ns    = tpd_rise_ns - tpd_fall_ns
let tpdb_rise_ns   = tpdb_rise*1e9
let tpdb_fall_ns   = tpdb_fall*1e9
let istatic_high_na = -(i33_high + i12_high)*1e9
let istatic_low_na  = -(i33_low + i12_low)*1e9
compose out_both  values $&vout_ramp $&vout_op
compose outb_both values $&voutb_ramp $&voutb_op
let out_unpowered_v = vecmax(out_both)
let outb_unpowered_v = vecmin(outb_both)
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpd_skew_ns = $&tpd_skew_ns"
echo "tpdb_rise_ns = $&tpdb_rise_ns"
echo "tpdb_fall_ns = $&tpdb_fall_ns"
echo "istatic_high_na = $&istatic_high_na"
echo "istatic_low_na = $&istatic_low_na"
echo "out_unpowered_v = $&out_unpowered_v"
echo "outb_unpowered_v = $&outb_unpowered_v"
rusage time tranpoints traniter rejected
.endc

.end
