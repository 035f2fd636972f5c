KLOVAN transfer device drops
* ----------------------------------------------------------------------------
* diode.sp: transfer device drops and the floor of D2
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Transfer device copies
* ----------------------------------------------------------------------------

* Each copy keeps the terminal order of its core instance, because the kit
* gives d and s different junction areas at even ng.

* D1, conducting from n1 into the grounded gate and well
i1    0    n1   10n
xd1   n1   0    0    0    sg13_hv_pmos w=20u l=0.5u ng=4

* D3, conducting from out at -1.600 V into n2
vout  out  0    -1.6
xd3   out  n2   n2   0    sg13_hv_pmos w=20u l=0.5u ng=4
i3    n2   0    10n

.control
* near-zero current
op
let vd1_v      = v(n1)
let vd3_v      = v(out) - v(n2)
let d2_floor_v = vd1_v + vd3_v - v(out)
echo "vd1_v = $&vd1_v"
echo "vd3_v = $&vd3_v"
echo "d2_floor_v = $&d2_floor_v"

* 1 uA
alter i1 dc = 1u
alter i3 dc = 1u
op
let vd1_1ua_v   = v(n1)
let vd3_1ua_v   = v(out) - v(n2)
let d2_at_1ua_v = vd1_1ua_v + vd3_1ua_v - v(out)
echo "vd1_1ua_v = $&vd1_1ua_v"
echo "vd3_1ua_v = $&vd3_1ua_v"
echo "d2_at_1ua_v = $&d2_at_1ua_v"

* 10 uA
alter i1 dc = 10u
alter i3 dc = 10u
op
let vd1_10ua_v   = v(n1)
let vd3_10ua_v   = v(out) - v(n2)
let d2_at_10ua_v = vd1_10ua_v + vd3_10ua_v - v(out)
echo "vd1_10ua_v = $&vd1_10ua_v"
echo "vd3_10ua_v = $&vd3_10ua_v"
echo "d2_at_10ua_v = $&d2_at_10ua_v"
.endc

.end
