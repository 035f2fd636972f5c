* ----------------------------------------------------------------------------
* klovan_bias.sp: beta-multiplier bias with four sinking outputs
* ----------------------------------------------------------------------------

.subckt klovan_bias on ib_ea_a ib_ea_b ib_win_a ib_win_b vdd33 vss

* enable inverter
xmpi   onb    on     vdd33  vdd33  sg13_hv_pmos  w=0.5u  l=0.45u
xmni   onb    on     vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* The NMOS pair runs in weak inversion, so the loop sets gm = ln(8)/R for
* every weak-inversion client.
xmp1   nb     pb     vdd33  vdd33  sg13_hv_pmos  w=2u    l=8u
xmp2   pb     pb     vdd33  vdd33  sg13_hv_pmos  w=2u    l=8u
xmn1   nb     nb     vss    vss    sg13_hv_nmos  w=10u   l=2u
xmn2   pb     nb     ns     vss    sg13_hv_nmos  w=80u   l=2u    ng=8
xr1    ns     vss    vss           rhigh         w=1u    l=100u

* start-up
* The pull-up is a long PMOS, so it adds only tens of nA once the
* detector holds x low.
xmps   x      onb    vdd33  vdd33  sg13_hv_pmos  w=0.5u  l=100u
xmnd   x      nb     vss    vss    sg13_hv_nmos  w=10u   l=2u
xmnx   x      onb    vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u
xmsu   vdd33  x      nb     vss    sg13_hv_nmos  w=0.5u  l=1u

* power-down clamps
xmpoff pb     on     vdd33  vdd33  sg13_hv_pmos  w=0.5u  l=0.45u
xmnoff nb     onb    vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u

* ----------------------------------------------------------------------------
* Outputs, twice xmn1
* ----------------------------------------------------------------------------

xmo1   ib_ea_a   nb  vss    vss    sg13_hv_nmos  w=20u   l=2u    ng=2
xmo2   ib_ea_b   nb  vss    vss    sg13_hv_nmos  w=20u   l=2u    ng=2
xmo3   ib_win_a  nb  vss    vss    sg13_hv_nmos  w=20u   l=2u    ng=2
xmo4   ib_win_b  nb  vss    vss    sg13_hv_nmos  w=20u   l=2u    ng=2

* wire loads
xc1    nb     vss    cparasitic  c=5f
xc2    pb     vss    cparasitic  c=3f
xc3    ns     vss    cparasitic  c=2f
xc4    x      vss    cparasitic  c=2f
xc5    onb    vss    cparasitic  c=2f

.ends klovan_bias
