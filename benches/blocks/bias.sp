* ----------------------------------------------------------------------------
* bias.sp: klovan_bias output currents, start-up and power-down
* ----------------------------------------------------------------------------

* supplies
vsup   vdd33  0      {vdd}
vblk   vdd33  vdd_b  0

* on, through 1 kOhm with 5 ns edges
von    on_s   0      pwl(0 0 20u 0 20.005u {vdd} 70u {vdd} 70.005u 0)
ron    on_s   on     1k

xdut   on  ib1 ib2 ib3 ib4  vdd_b  0  klovan_bias

* client diode loads, each with its own ammeter
vl1    vdd33  la1    0
vl2    vdd33  la2    0
vl3    vdd33  la3    0
vl4    vdd33  la4    0
xml1   ib1  ib1  la1  la1  sg13_hv_pmos  w=5u  l=10u  ng=5
xml2   ib2  ib2  la2  la2  sg13_hv_pmos  w=5u  l=10u  ng=5
xml3   ib3  ib3  la3  la3  sg13_hv_pmos  w=5u  l=10u  ng=5
xml4   ib4  ib4  la4  la4  sg13_hv_pmos  w=5u  l=10u  ng=5

* The 5 ns step limit keeps the trapezoidal ringing of the ammeter currents
* near 1 %. At 20 ns it reached 20 % and crossed 0.9 uA for some 16 us.
.tran 5n 100u

.control
run

* ----------------------------------------------------------------------------
* Settled currents, on and off
* ----------------------------------------------------------------------------

meas tran iea_a   avg i(vl1) from=45u to=65u
meas tran iea_b   avg i(vl2) from=45u to=65u
meas tran iwin_a  avg i(vl3) from=45u to=65u
meas tran iwin_b  avg i(vl4) from=45u to=65u
meas tran idd_on  avg i(vblk) from=45u to=65u
meas tran idd_off avg i(vblk) from=80u to=100u
meas tran ild_off avg i(vl3) from=80u to=100u

let ib_ea_a_ua   = iea_a*1e6
let ib_ea_b_ua   = iea_b*1e6
let ib_win_a_ua  = iwin_a*1e6
let ib_win_b_ua  = iwin_b*1e6
let idd_bias_ua  = idd_on*1e6
let idd_pd_na    = idd_off*1e9
let iload_pd_na  = ild_off*1e9
echo "ib_ea_a_ua = $&ib_ea_a_ua"
echo "ib_ea_b_ua = $&ib_ea_b_ua"
echo "ib_win_a_ua = $&ib_win_a_ua"
echo "ib_win_b_ua = $&ib_win_b_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "iload_pd_na = $&iload_pd_na"

* ----------------------------------------------------------------------------
* Start-up time to 0.9 uA
* ----------------------------------------------------------------------------

* The start-up device kicks the outputs past 0.9 uA for some tens of
* nanoseconds before the loop has started, so the time is taken at the last
* rising crossing before the settled window. A bias that is not below 0.9 uA
* before on, or not above it in the settled window, has not started and gets
* no time.
let half = v(vdd33)[0]/2
meas tran t_on when v(on)=$&half rise=1
meas tran ipre_a  max i(vl1) from=10u to=19.9u
meas tran ipre_b  max i(vl2) from=10u to=19.9u
meas tran ipre_wa max i(vl3) from=10u to=19.9u
meas tran ipre_wb max i(vl4) from=10u to=19.9u
meas tran imin_a  min i(vl1) from=45u to=65u
meas tran imin_b  min i(vl2) from=45u to=65u
meas tran imin_wa min i(vl3) from=45u to=65u
meas tran imin_wb min i(vl4) from=45u to=65u
compose before values $&ipre_a $&ipre_b $&ipre_wa $&ipre_wb
compose settled values $&imin_a $&imin_b $&imin_wa $&imin_wb
if vecmax(before) < 0.9u and vecmin(settled) > 0.9u
  meas tran tup_a  when i(vl1)=0.9u rise=last from=$&t_on to=45u
  meas tran tup_b  when i(vl2)=0.9u rise=last from=$&t_on to=45u
  meas tran tup_wa when i(vl3)=0.9u rise=last from=$&t_on to=45u
  meas tran tup_wb when i(vl4)=0.9u rise=last from=$&t_on to=45u
  compose reached values $&tup_a $&tup_b $&tup_wa $&tup_wb
  let t_start_us = (vecmax(reached) - t_on)*1e6
  echo "t_start_us = $&t_start_us"
else
  echo "bias not started: no start-up time"
end
rusage time tranpoints traniter rejected
.endc

.end
