* ----------------------------------------------------------------------------
* klovan_window.sp: output window comparators with 1.2 V flags
* ----------------------------------------------------------------------------

.subckt klovan_window tap thr_hi thr_lo ib on hi lo hold vdd33 vdd12 vss

* enable inverter
xpi    onb    on     vdd33  vdd33  sg13_hv_pmos  w=0.5u  l=0.45u
xni    onb    on     vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* ib is a sink in the bias block, so the reference is a PMOS diode.
xpb    ib     ib     vdd33  vdd33  sg13_hv_pmos  w=2u    l=10u
xpbo   ib     on     vdd33  vdd33  sg13_hv_pmos  w=0.5u  l=0.45u  $ off: gate of every source to vdd33

* ----------------------------------------------------------------------------
* hi: tap above thr_hi
* ----------------------------------------------------------------------------

xht    hs     ib     vdd33  vdd33  sg13_hv_pmos  w=2u    l=10u    $ 1x ib tail
xh1    hm     tap    hs     vdd33  sg13_hv_pmos  w=4u    l=2u     $ 8 um2: about 5 mV, 23 mV at the output
xh2    ho1    thr_hi hs     vdd33  sg13_hv_pmos  w=4u    l=2u
xhm1   hm     hm     vss    vss    sg13_hv_nmos  w=2u    l=4u
xhm2   ho1    hm     vss    vss    sg13_hv_nmos  w=2u    l=4u
xhs    ho2    ho1    vss    vss    sg13_hv_nmos  w=4u    l=4u     $ twice the mirror at twice its current
xhl    ho2    ib     vdd33  vdd33  sg13_hv_pmos  w=2u    l=10u    $ 1x ib load
xhd    ho1    onb    vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u  $ off: second stage cut
xhu    ho2    on     vdd33  vdd33  sg13_hv_pmos  w=0.5u  l=0.45u  $ off: flag forced to 0

* Down-shift on vdd12. Thick-oxide gates take the 3.3 V swing, and the
* PMOS turns off fully with its gate above its source.
xhp    ho3    ho2    vdd12  vdd12  sg13_hv_pmos  w=1u    l=0.45u
xhn    ho3    ho2    vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u
xhb    hi     ho3    vdd12  vss    sg13g2_buf_1

* hi on the 3.3 V side, the amplifier's start hold
xhhp   hold   ho2    vdd33  vdd33  sg13_hv_pmos  w=0.5u  l=0.45u
xhhn   hold   ho2    vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u

* ----------------------------------------------------------------------------
* lo: tap below thr_lo
* ----------------------------------------------------------------------------

xlt    ls     ib     vdd33  vdd33  sg13_hv_pmos  w=2u    l=10u
xl1    lm     thr_lo ls     vdd33  sg13_hv_pmos  w=4u    l=2u
xl2    lo1    tap    ls     vdd33  sg13_hv_pmos  w=4u    l=2u
xlm1   lm     lm     vss    vss    sg13_hv_nmos  w=2u    l=4u
xlm2   lo1    lm     vss    vss    sg13_hv_nmos  w=2u    l=4u
xls    lo2    lo1    vss    vss    sg13_hv_nmos  w=4u    l=4u
xll    lo2    ib     vdd33  vdd33  sg13_hv_pmos  w=2u    l=10u
xld    lo1    onb    vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u
xlu    lo2    on     vdd33  vdd33  sg13_hv_pmos  w=0.5u  l=0.45u

xlp    lo3    lo2    vdd12  vdd12  sg13_hv_pmos  w=1u    l=0.45u
xln    lo3    lo2    vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u
xlb    lo     lo3    vdd12  vss    sg13g2_buf_1

* wire loads
xc1    tap    vss    cparasitic  c=5f
xc2    ib     vss    cparasitic  c=5f
xc3    ho2    vss    cparasitic  c=3f
xc4    lo2    vss    cparasitic  c=3f
xc5    hi     vss    cparasitic  c=5f
xc6    lo     vss    cparasitic  c=5f
xc7    hold   vss    cparasitic  c=5f

.ends klovan_window
