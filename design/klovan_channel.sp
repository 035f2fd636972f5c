* ----------------------------------------------------------------------------
* klovan_channel.sp: one regulated negative output channel
* ----------------------------------------------------------------------------

.subckt klovan_channel ph1 ph2 en on vref ib_ea ib_win other out hi lo vdd33 vdd12 vss
XEA   tap ref06 ctrl start hold ib_ea en vdd33 vss klovan_ea
XDRV  ctrl start en ph1 ph2 c1 c2 vdd33 vss klovan_drv
XCORE c1 c2 out other vref on tap ref06 thr_hi thr_lo vdd33 vss klovan_core
XWIN  tap thr_hi thr_lo ib_win on hi lo hold vdd33 vdd12 vss klovan_window
.ends klovan_channel
