* ----------------------------------------------------------------------------
* channel.sp: one channel and its bias, driven at 3.3 V
* ----------------------------------------------------------------------------

.include design/klovan_channel.sp

* supplies and reference
Vdd    vdd33  0 {vdd}
Vdd12  vdd12  0 {vdd12}
Vref   vref_s 0 1.2
Rref   vref_s vref 100

* The level shifters' outputs, each through 1 kOhm with 5 ns edges: on and
* en rise together at release, the phases run from clock_delay with about
* 15 ns of dead time between them, as the clock generator gives.
Von    on_s   0 pwl(0 0 {release} 0 {release+5n} {vdd})
Ron    on_s   on 1k
Ven    en_s   0 pwl(0 0 {release} 0 {release+5n} {vdd})
Ren    en_s   en 1k
Vph1   ph1_s  0 pulse(0 {vdd} {clock_delay} 5n 5n 313n 667n)
Rph1   ph1_s  ph1 1k
Vph2   ph2_s  0 pulse(0 {vdd} {clock_delay+333.5n} 5n 5n 313n 667n)
Rph2   ph2_s  ph2 1k

* bias, with the other channel's amplifier and window diodes as its load
XBIAS  on ib_ea ib_ea_b ib_win ib_win_b vdd33 0 klovan_bias
XDEB   ib_ea_b  ib_ea_b  vdd33 vdd33 sg13_hv_pmos w=2u l=4u
XDWB   ib_win_b ib_win_b vdd33 vdd33 sg13_hv_pmos w=2u l=10u

* the channel, its clamp gated by the idle output
XCH    ph1 ph2 en on vref ib_ea ib_win other out hi lo vdd33 vdd12 0 klovan_channel

* rated loads, 400 kOhm and 1 nF, on both outputs
RL     out   0 400k
CL     out   0 1n
RLO    other 0 400k
CLO    other 0 1n

* flag loads, one standard-cell input each
XFH    fh hi vdd12 0 sg13g2_buf_1
XFL    fl lo vdd12 0 sg13g2_buf_1
