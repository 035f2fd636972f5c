* ----------------------------------------------------------------------------
* klovan_clkgen.sp: non-overlapping phases and channel enables
* ----------------------------------------------------------------------------

.subckt klovan_clkgen clk pd sel ph1 ph2 en_a en_b on vdd12 vss

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------

* The clock is stopped at the input in power-down, so the line is static.
xgclk   clkb     clk      pd       vdd12 vss sg13g2_nor2_1
xiclk   clkg     clkb     vdd12    vss   sg13g2_inv_1

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* dead time
* Each phase needs both the clock and its delayed copy, so the RC delay is
* the dead time at both edges. A delay-cell line of the same length costs
* some 600 transistors, which dominates the macro's simulation time.
xdc1    clkn     clkb     vdd12    vss   sg13g2_inv_1
xrc     clkn     clkr     vss            rhigh  w=0.5u l=74u     $ 200 kOhm
xcc     clkr     vss      cap_cmim w=6u l=6u                     $ 54 fF: RC of 11 ns, about 8 ns to the switching point
xdc2    clkd     clkr     vdd12    vss   sg13g2_inv_1
xiclkd  clkdg    clkd     vdd12    vss   sg13g2_inv_1

xnph1   ph1i     clkb     clkd     pd    vdd12 vss sg13g2_nor3_1
xnph2   ph2i     clkg     clkdg    pd    vdd12 vss sg13g2_nor3_1
xbph1   ph1      ph1i     vdd12    vss   sg13g2_buf_1
xbph2   ph2      ph2i     vdd12    vss   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Channel enables
* ----------------------------------------------------------------------------

* break-before-make
* sel and its delayed copy must agree before an enable rises.
xds1    seln     sel      vdd12    vss   sg13g2_inv_1
xrs     seln     selr     vss            rhigh  w=0.5u l=147u    $ 400 kOhm
xcs     selr     vss      cap_cmim w=6u l=6u                     $ about 15 ns
xds2    seld     selr     vdd12    vss   sg13g2_inv_1
xisel   selb     sel      vdd12    vss   sg13g2_inv_1
xiseld  seldb    seld     vdd12    vss   sg13g2_inv_1

xnena   enai     pd       sel      seld  vdd12 vss sg13g2_nor3_1
xnenb   enbi     pd       selb     seldb vdd12 vss sg13g2_nor3_1
xbena   en_a     enai     vdd12    vss   sg13g2_buf_1
xbenb   en_b     enbi     vdd12    vss   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Edge-rate capacitors
* ----------------------------------------------------------------------------

* The cells switch in picoseconds at ff_cold, far inside a time step, and the
* Newton iterates at those steps swung their nodes by tens of volts. 100 fF
* on every logic node slows each edge so that the step control follows it.
* The clock needs no faster edge.

xce1    clkb     vss      cap_cmim w=8.2u l=8.2u              $ 100 fF
xce2    clkg     vss      cap_cmim w=8.2u l=8.2u
xce3    clkn     vss      cap_cmim w=8.2u l=8.2u
xce4    clkd     vss      cap_cmim w=8.2u l=8.2u
xce5    clkdg    vss      cap_cmim w=8.2u l=8.2u
xce6    ph1i     vss      cap_cmim w=8.2u l=8.2u
xce7    ph2i     vss      cap_cmim w=8.2u l=8.2u
xce8    ph1      vss      cap_cmim w=8.2u l=8.2u
xce9    ph2      vss      cap_cmim w=8.2u l=8.2u
xce10   seln     vss      cap_cmim w=8.2u l=8.2u
xce11   seld     vss      cap_cmim w=8.2u l=8.2u
xce12   selb     vss      cap_cmim w=8.2u l=8.2u
xce13   seldb    vss      cap_cmim w=8.2u l=8.2u
xce14   enai     vss      cap_cmim w=8.2u l=8.2u
xce15   enbi     vss      cap_cmim w=8.2u l=8.2u
xce16   en_a     vss      cap_cmim w=8.2u l=8.2u
xce17   en_b     vss      cap_cmim w=8.2u l=8.2u
xce18   on       vss      cap_cmim w=8.2u l=8.2u

* ----------------------------------------------------------------------------
* Power
* ----------------------------------------------------------------------------

xion    on       pd       vdd12    vss   sg13g2_inv_1

* Pin and wire loads. A pin driven through 1 kOhm with only a gate on it
* has a picosecond time constant that stalls the transient at clock edges.
xcp1    clk      vss      cparasitic c=10f
xcp2    pd       vss      cparasitic c=10f
xcp3    sel      vss      cparasitic c=10f

* wire loads
xcw1    clkb     vss      cparasitic c=3f
xcw2    clkd     vss      cparasitic c=3f
xcw9    clkr     vss      cparasitic c=2f
xcw10   selr     vss      cparasitic c=2f
xcw3    seld     vss      cparasitic c=3f
xcw4    ph1      vss      cparasitic c=5f
xcw5    ph2      vss      cparasitic c=5f
xcw6    en_a     vss      cparasitic c=5f
xcw7    en_b     vss      cparasitic c=5f
xcw8    on       vss      cparasitic c=5f

.ends klovan_clkgen
