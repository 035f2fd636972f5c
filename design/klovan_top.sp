* ----------------------------------------------------------------------------
* klovan_top.sp: KLOVAN dual negative gate bias macro
* ----------------------------------------------------------------------------

.subckt klovan_top vdd33 vdd12 vss vref clk pd sel out_a out_b win_a_hi win_a_lo win_b_hi win_b_lo

* logic and level shifters
XCLK  clk pd sel ph1 ph2 en_a en_b on vdd12 vss klovan_clkgen
XLP1  ph1  ph1_h  ph1_hb  vdd12 vdd33 vss klovan_lvlup
XLP2  ph2  ph2_h  ph2_hb  vdd12 vdd33 vss klovan_lvlup
XLEA  en_a en_a_h en_a_hb vdd12 vdd33 vss klovan_lvlup
XLEB  en_b en_b_h en_b_hb vdd12 vdd33 vss klovan_lvlup
XLON  on   on_h   on_hb   vdd12 vdd33 vss klovan_lvlup

* bias
XBIAS on_h ib_ea_a ib_ea_b ib_win_a ib_win_b vdd33 vss klovan_bias

* channels, each clamp gated by the other output
XCHA  ph1_h ph2_h en_a_h on_h vref ib_ea_a ib_win_a out_b out_a win_a_hi win_a_lo vdd33 vdd12 vss klovan_channel
XCHB  ph1_h ph2_h en_b_h on_h vref ib_ea_b ib_win_b out_a out_b win_b_hi win_b_lo vdd33 vdd12 vss klovan_channel

.ends klovan_top
