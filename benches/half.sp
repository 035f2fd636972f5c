* ----------------------------------------------------------------------------
* half.sp: channel A with the shared blocks, rated loads
* ----------------------------------------------------------------------------

.include design/klovan_channel.sp

* Channel B's devices do not move out_a, so they are left out. The shared
* blocks keep their instance names from klovan_top, so both fixtures take
* the same typed start values.
.subckt klovan_half vdd33 vdd12 vss vref clk pd sel out_a out_b win_a_hi win_a_lo
XCLK  clk pd sel ph1 ph2 en_a en_b on vdd12 vss klovan_clkgen
XLP1  ph1  ph1_h  ph1_hb  vdd12 vdd33 vss klovan_lvlup
XLP2  ph2  ph2_h  ph2_hb  vdd12 vdd33 vss klovan_lvlup
XLEA  en_a en_a_h en_a_hb vdd12 vdd33 vss klovan_lvlup
XLEB  en_b en_b_h en_b_hb vdd12 vdd33 vss klovan_lvlup
XLON  on   on_h   on_hb   vdd12 vdd33 vss klovan_lvlup
XBIAS on_h ib_ea_a ib_ea_b ib_win_a ib_win_b vdd33 vss klovan_bias
XCHA  ph1_h ph2_h en_a_h on_h vref ib_ea_a ib_win_a out_b out_a win_a_hi win_a_lo vdd33 vdd12 vss klovan_channel

* channel B's bias diodes, as in its amplifier and window
XDEB  ib_ea_b  ib_ea_b  vdd33 vdd33 sg13_hv_pmos w=2u l=4u
XDWB  ib_win_b ib_win_b vdd33 vdd33 sg13_hv_pmos w=2u l=10u
.ends klovan_half

* supplies and reference
Vdd    vdd33  0 {vdd}
Vdd12  vdd12  0 {vdd12}
Vref   vref_s 0 1.2
Rref   vref_s vref 100

* logic inputs through 1 kOhm with 5 ns edges, enabled from the start
Vclk   clk_s 0 pulse(0 {vdd12} {clock_delay} 5n 5n 328n 667n)
Rclk   clk_s clk 1k
Vpd    pd_s  0 0
Rpd    pd_s  pd 1k
Vsel   sel_s 0 0
Rsel   sel_s sel 1k

XDUT vdd33 vdd12 0 vref clk pd sel out_a out_b win_a_hi win_a_lo klovan_half

* rated loads, 400 kOhm and 1 nF
RLA    out_a 0 400k
CLA    out_a 0 1n
RLB    out_b 0 400k
CLB    out_b 0 1n

* flag loads
XFA1   fa1 win_a_hi vdd12 0 sg13g2_inv_1
XFA2   fa2 win_a_lo vdd12 0 sg13g2_inv_1
