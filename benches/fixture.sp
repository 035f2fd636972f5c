* ----------------------------------------------------------------------------
* fixture.sp: KLOVAN macro with supplies, sources and loads
* ----------------------------------------------------------------------------

.include design/klovan_channel.sp
.include design/klovan_top.sp

* supplies and reference
Vdd    vdd33  0 {vdd}
Vdd12  vdd12  0 {vdd12}
Vref   vref_s 0 1.2
Rref   vref_s vref 100

* logic inputs through 1 kOhm with 5 ns edges
Vclk   clk_s 0 pulse(0 {vdd12} {clock_delay} 5n 5n 328n 667n)
Rclk   clk_s clk 1k
* pd starts at pd_start and changes level at pd_edge1 and again at pd_edge2
Vpd    pd_s  0 pwl(0 {pd_start} {pd_edge1} {pd_start} {pd_edge1+5n} {vdd12-pd_start} {pd_edge2} {vdd12-pd_start} {pd_edge2+5n} {pd_start})
Rpd    pd_s  pd 1k
Vsel   sel_s 0 pwl(0 0 {sel_rise} 0 {sel_rise+5n} {vdd12})
Rsel   sel_s sel 1k

* the macro
XDUT vdd33 vdd12 0 vref clk pd sel out_a out_b win_a_hi win_a_lo win_b_hi win_b_lo klovan_top

* rated loads, 400 kOhm and 1 nF
RLA    out_a 0 400k
CLA    out_a 0 1n
RLB    out_b 0 400k
CLB    out_b 0 1n

* flag loads, one standard-cell input each
XFA1   fa1 win_a_hi vdd12 0 sg13g2_inv_1
XFA2   fa2 win_a_lo vdd12 0 sg13g2_inv_1
XFB1   fb1 win_b_hi vdd12 0 sg13g2_inv_1
XFB2   fb2 win_b_lo vdd12 0 sg13g2_inv_1
