* ----------------------------------------------------------------------------
* clkgen.sp: klovan_clkgen phases and enables through level shifters
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

v33    vdd33  0      {vdd}
vl12   vdd12  0      {vdd12}
vs12   vdds12 0      {vdd12}

* 1.5 MHz, 50 % duty
vclk   clks   0      pulse(0 {vdd12} 100n 5n 5n 328.33n 666.67n)
vpd    pds    0      pwl(0 {vdd12} 1.0u {vdd12} 1.005u 0 12u 0 12.005u {vdd12})
vsel   sels   0      pwl(0 0 8u 0 8.005u {vdd12} 9.2u {vdd12} 9.205u 0)
rclk   clks   clk    1k
rpd    pds    pd     1k
rsel   sels   sel    1k

* ----------------------------------------------------------------------------
* Device under test and shifters
* ----------------------------------------------------------------------------

xdut   clk pd sel ph1 ph2 en_a en_b on vdd12 0 klovan_clkgen

xl1    ph1   ph1h  ph1hb  vdds12 vdd33 0 klovan_lvlup
xl2    ph2   ph2h  ph2hb  vdds12 vdd33 0 klovan_lvlup
xl3    en_a  enah  enahb  vdds12 vdd33 0 klovan_lvlup
xl4    en_b  enbh  enbhb  vdds12 vdd33 0 klovan_lvlup
xl5    on    onh   onhb   vdds12 vdd33 0 klovan_lvlup

c1     ph1h  0  100f
c2     ph1hb 0  100f
c3     ph2h  0  100f
c4     ph2hb 0  100f
c5     enah  0  100f
c6     enahb 0  100f
c7     enbh  0  100f
c8     enbhb 0  100f
c9     onh   0  100f
c10    onhb  0  100f

.control
save v(clk) v(ph1) v(ph2) v(en_a) v(en_b) v(ph1h) v(ph2h) v(enah) v(enbh) v(onh) v(vdd33) v(vdd12) i(vl12) i(vs12)
tran 0.2n 12.8u
let lo12 = v(vdd12)[0]*0.1
let lo33 = v(vdd33)[0]*0.1

* ----------------------------------------------------------------------------
* Dead time, 10 % of each supply, one period in steady running
* ----------------------------------------------------------------------------

meas tran d12a trig v(ph1) val=$&lo12 fall=4 targ v(ph2) val=$&lo12 rise=4
meas tran d12b trig v(ph2) val=$&lo12 fall=4 targ v(ph1) val=$&lo12 rise=5
meas tran d33a trig v(ph1h) val=$&lo33 fall=4 targ v(ph2h) val=$&lo33 rise=4
meas tran d33b trig v(ph2h) val=$&lo33 fall=4 targ v(ph1h) val=$&lo33 rise=5
meas tran d33c trig v(ph1h) val=$&lo33 fall=6 targ v(ph2h) val=$&lo33 rise=6
meas tran d33d trig v(ph2h) val=$&lo33 fall=6 targ v(ph1h) val=$&lo33 rise=7
meas tran wph1 trig v(ph1h) val=$&lo33 rise=5 targ v(ph1h) val=$&lo33 fall=5

* ----------------------------------------------------------------------------
* Break-before-make on both changes of sel
* ----------------------------------------------------------------------------

meas tran bbm_ab trig v(enah) val=$&lo33 fall=1 targ v(enbh) val=$&lo33 rise=1
meas tran bbm_ba trig v(enbh) val=$&lo33 fall=1 targ v(enah) val=$&lo33 rise=2

* ----------------------------------------------------------------------------
* Power-down hold and current
* ----------------------------------------------------------------------------

meas tran ph_pd1 max v(ph1h) from=0.3u to=1.0u
meas tran ph_pd2 max v(ph2h) from=0.3u to=1.0u
meas tran ph_pd3 max v(ph1h) from=12.2u to=12.8u
meas tran ph_pd4 max v(ph2h) from=12.2u to=12.8u
meas tran en_pd max v(enah) from=12.2u to=12.8u
meas tran on_pd max v(onh) from=12.2u to=12.8u
meas tran i12_run avg i(vl12) from=1.6u to=2.933u
meas tran i12s_run avg i(vs12) from=1.6u to=2.933u
meas tran i12_pd avg i(vl12) from=0.3u to=1.0u
meas tran i12s_pd avg i(vs12) from=0.3u to=1.0u

compose d12 values $&d12a $&d12b
compose d33 values $&d33a $&d33b $&d33c $&d33d
compose bbm values $&bbm_ab $&bbm_ba
compose phpd values $&ph_pd1 $&ph_pd2 $&ph_pd3 $&ph_pd4
compose enpd values $&en_pd $&on_pd
compose d33r values $&d33a $&d33c
compose d33f values $&d33b $&d33d
let deadtime12_min_ns = vecmin(d12)*1e9
let deadtime_min_ns = vecmin(d33)*1e9
let deadtime_ph1_to_ph2_ns = vecmin(d33r)*1e9
let deadtime_ph2_to_ph1_ns = vecmin(d33f)*1e9
let ph1_high_ns = wph1*1e9
let bbm_min_ns = vecmin(bbm)*1e9
meas tran en_wait trig v(onh) val=$&lo33 rise=1 targ v(enah) val=$&lo33 rise=1
let enable_wait_us = en_wait*1e6
let phase_pd_max_v = vecmax(phpd)
let enable_pd_max_v = vecmax(enpd)
let i12_run_ua = -i12_run*1e6
let i12_shifters_run_ua = -i12s_run*1e6
let i12_pd_na = -i12_pd*1e9
let i12_shifters_pd_na = -i12s_pd*1e9
echo "deadtime12_min_ns = $&deadtime12_min_ns"
echo "enable_wait_us = $&enable_wait_us"
echo "deadtime_min_ns = $&deadtime_min_ns"
echo "deadtime_ph1_to_ph2_ns = $&deadtime_ph1_to_ph2_ns"
echo "deadtime_ph2_to_ph1_ns = $&deadtime_ph2_to_ph1_ns"
echo "ph1_high_ns = $&ph1_high_ns"
echo "bbm_min_ns = $&bbm_min_ns"
echo "phase_pd_max_v = $&phase_pd_max_v"
echo "enable_pd_max_v = $&enable_pd_max_v"
echo "i12_run_ua = $&i12_run_ua"
echo "i12_shifters_run_ua = $&i12_shifters_run_ua"
echo "i12_pd_na = $&i12_pd_na"
echo "i12_shifters_pd_na = $&i12_shifters_pd_na"
.endc

.end
