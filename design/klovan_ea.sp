* ----------------------------------------------------------------------------
* klovan_ea.sp: error amplifier with start hold and clamp
* ----------------------------------------------------------------------------

.subckt klovan_ea inp inn ctrl start ib en vdd33 vss

* ----------------------------------------------------------------------------
* Bias and tail
* ----------------------------------------------------------------------------

XPB  ib ib vdd33 vdd33 sg13_hv_pmos w=2u l=4u          $ closes the 1 uA bias sink
XPT1 ts ib vdd33 vdd33 sg13_hv_pmos w=2u l=4u          $ two units, 2 uA tail
XPT2 ts ib vdd33 vdd33 sg13_hv_pmos w=2u l=4u
XPE  tail enb ts vdd33 sg13_hv_pmos w=2u l=0.5u        $ tail off when disabled
XW1  tail vss cparasitic c=20f

* ----------------------------------------------------------------------------
* Degenerated PMOS pair and NMOS mirror load
* ----------------------------------------------------------------------------

XR1  tail s1 vss rhigh w=0.5u l=68u                    $ 200 kOhm brings gm near 4 uS
XR2  tail s2 vss rhigh w=0.5u l=68u
XP1  d1 inp s1 vdd33 sg13_hv_pmos w=4u l=10u           $ 40 um2 for offset
XP2  ctrl inn s2 vdd33 sg13_hv_pmos w=4u l=10u
XN1  d1 d1 vss vss sg13_hv_nmos w=2u l=40u             $ 80 um2, low gm against the pair
XN2  ctrl d1 vss vss sg13_hv_nmos w=2u l=40u
XW2  d1 vss cparasitic c=20f
XW3  ctrl vss cparasitic c=30f

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------

XRZ1 ctrl rz vss rhigh w=0.5u l=600u                   $ 3.6 MOhm with XRZ2
XRZ2 rz cz vss rhigh w=0.5u l=600u
XCC  cz vss cap_cmim w=58u l=58u                       $ 5 pF, zero near 9 kHz, a third of the crossover
XW4  cz vss cparasitic c=20f

* Two NMOS diodes hold ctrl just past the transconductor's full drive, so the
* integrator does not wind up during start-up and a swap. They track its Vth.
XK1  ctrl ctrl kc vss sg13_hv_nmos w=4u l=1u
XK2  kc kc vss vss sg13_hv_nmos w=4u l=1u

* ----------------------------------------------------------------------------
* Start hold, released a few microseconds after enable
* ----------------------------------------------------------------------------

XH1  ctrl hold start vss sg13_hv_nmos w=1u l=0.5u
XH2  cz hold start vss sg13_hv_nmos w=2u l=0.5u
XRD  en ed vss rhigh w=0.5u l=680u                     $ 2 MOhm and 4 pF, about 8 us, for C_c to reach the start value
XCD  ed vss cap_cmim w=51u l=51u
XI1  hold ed vss vss sg13_hv_nmos w=0.5u l=2u          $ long, to limit shoot-through on the slow edge
XI2  hold ed vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u
XI3  enb en vss vss sg13_hv_nmos w=0.5u l=0.5u
XI4  enb en vdd33 vdd33 sg13_hv_pmos w=0.5u l=0.5u

.ends klovan_ea
