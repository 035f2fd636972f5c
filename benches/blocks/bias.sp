* ----------------------------------------------------------------------------
* bias.sp: klovan_bias output currents, start-up and power-down
* ----------------------------------------------------------------------------

* supplies
vsup   vdd33  0      {vdd}
vblk   vdd33  vdd_b  0

* on, through 1 kOhm with 5 ns edges
von    on_s   0      pwl(0 0 20u 0 20.005u {vdd} 220u {vdd} 220.005u 0)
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

.tran 20n 300u

.control
run
meas tran ib_ea_a_ua  avg i(vl1) from=180u to=200u
meas tran ib_ea_b_ua  avg i(vl2) from=180u to=200u
meas tran ib_win_a_ua avg i(vl3) from=180u to=200u
meas tran ib_win_b_ua avg i(vl4) from=180u to=200u
meas tran idd_on_ua   avg i(vblk) from=180u to=200u
meas tran idd_pd_na   avg i(vblk) from=280u to=300u
meas tran ild_pd_na   avg i(vl3) from=280u to=300u
meas tran t_up        when i(vl3)=0.9u rise=1
let  ib_ea_a  = ib_ea_a_ua*1e6
let  ib_ea_b  = ib_ea_b_ua*1e6
let  ib_win_a = ib_win_a_ua*1e6
let  ib_win_b = ib_win_b_ua*1e6
let  idd_on   = idd_on_ua*1e6
let  idd_pd   = idd_pd_na*1e9
let  ild_pd   = ild_pd_na*1e9
let  t_start  = (t_up-20u)*1e6
echo "ib_ea_a_ua = $&ib_ea_a"
echo "ib_ea_b_ua = $&ib_ea_b"
echo "ib_win_a_ua = $&ib_win_a"
echo "ib_win_b_ua = $&ib_win_b"
echo "idd_bias_ua = $&idd_on"
echo "idd_pd_na = $&idd_pd"
echo "iload_pd_na = $&ild_pd"
echo "t_start_us = $&t_start"
.endc

.end
