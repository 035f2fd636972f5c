* ----------------------------------------------------------------------------
* klovan_lvlup.sp: cross-coupled 1.2 to 3.3 V level shifter
* ----------------------------------------------------------------------------

.subckt klovan_lvlup in out outb vdd12 vdd33 vss

* input complement
xinv  inb   in    vdd12 vss   sg13g2_inv_1

* pull-downs
* wide to overcome the loads at 1.14 V gate drive and -40 C
xmn1  outb  in    vss   vss   sg13_hv_nmos w=4u l=0.45u ng=2
xmn2  out   inb   vss   vss   sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled loads
xmp1  outb  out   vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ng=1
xmp2  out   outb  vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ng=1

* reset pair
* While vdd12 is absent both pull-downs are off, and leakage alone leaves the
* latch bistable. The always-on xpk pulls outb high, and xnk then holds out
* at 0. xpk conducts only while outb is low.
xpk   outb  vss   vdd33 vdd33 sg13_hv_pmos w=0.3u l=60u   ng=1   $ about 0.5 uA at 3.3 V
xnk   out   outb  vss   vss   sg13_hv_nmos w=0.3u l=0.45u ng=1

* edge-rate capacitors
* At ff_cold the bare latch flips within a few tens of picoseconds, inside one
* time step, and Newton iterates at that step reached kilovolts and diverged.
* These capacitors spread the flip over several steps and balance the latch.
xce1  out   vss   cap_cmim w=10u  l=10u            $ 150 fF
xce2  outb  vss   cap_cmim w=10u  l=10u            $ 150 fF
xce3  inb   vss   cap_cmim w=5.8u l=5.8u           $ 50 fF

* wire loads
xcw1  outb  vss   cparasitic c=3f
xcw2  out   vss   cparasitic c=3f
xcw3  inb   vss   cparasitic c=2f

.ends klovan_lvlup
