* ----------------------------------------------------------------------------
* klovan_ea.sp: error amplifier with compensation clamp
* ----------------------------------------------------------------------------

.subckt klovan_ea inp inn ctrl start hold ib en vdd33 vss

* ----------------------------------------------------------------------------
* Bias and tail
* ----------------------------------------------------------------------------

XPB  ib ib vdd33 vdd33 sg13_hv_pmos w=2u l=4u          $ closes the 1 uA bias sink
XPT1 ts ib vdd33 vdd33 sg13_hv_pmos w=2u l=4u          $ two units, 2 uA tail
XPT2 ts ib vdd33 vdd33 sg13_hv_pmos w=2u l=4u
XPE  tail enb ts vdd33 sg13_hv_pmos w=2u l=0.5u        $ tail off when disabled
XW1  tail vss cparasitic c=20f

* ----------------------------------------------------------------------------
* PMOS pair and NMOS mirror load
* ----------------------------------------------------------------------------

* The pair's wells sit on vdd33. The body effect lifts the tail, which gives
* ctrl the span that full drive of the transconductor needs.
XP1  d1 inp tail vdd33 sg13_hv_pmos w=40u l=4u         $ 160 um2 for offset, near weak inversion for gm
XP2  ctrl inn tail vdd33 sg13_hv_pmos w=40u l=4u

* Each load device is a self-cascode. The long lower half runs near triode
* and the wide upper half shields it, which raises the output resistance
* for the gain at the operating point.
XN1  m1 d1 vss vss sg13_hv_nmos w=8u l=40u             $ 320 um2 with XN3, weak inversion, so d1 sits near the regulating ctrl
XN3  d1 d1 m1 vss sg13_hv_nmos w=32u l=4u
XN2  m2 d1 vss vss sg13_hv_nmos w=8u l=40u
XN4  ctrl d1 m2 vss sg13_hv_nmos w=32u l=4u
XW6  m1 vss cparasitic c=10f
XW7  m2 vss cparasitic c=10f
XW2  d1 vss cparasitic c=20f
XW3  ctrl vss cparasitic c=30f

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------

XRZ1 ctrl rz vss rhigh w=0.5u l=600u                   $ 3.6 MOhm with XRZ2, sets the crossover
XRZ2 rz cz vss rhigh w=0.5u l=600u
XW8  rz vss cparasitic c=10f
XCC  cz vss cap_cmim w=48u l=48u                       $ 3.5 pF, zero near a quarter of the crossover
XW4  cz vss cparasitic c=20f

* Start hold. While the output is outside the window (hold high), cz sits on
* the replica of the regulating ctrl, so the ramp runs proportionally and
* nothing winds up. A flag, not a timer, releases it.
XH   cz hold start vss sg13_hv_nmos w=2u l=0.5u

* Preset at every rise of en. A restart after a short power-down finds the
* output still inside the window and cz drained through R_z, so hold alone
* would not engage. XHP puts cz on the replica for a few clock cycles, and
* the flag only extends that hold.
XHP  cz preset start vss sg13_hv_nmos w=2u l=0.5u
XRD  en ed vss rhigh w=0.5u l=680u                     $ 2 MOhm
XCD  ed vss cap_cmim w=37u l=37u                       $ 2 pF, preset of about 2.5 us
XDD  ed enb vss vss sg13_hv_nmos w=0.5u l=0.5u         $ re-armed as soon as en falls

* preset = en and not ed, with a threshold near mid-rail
XPP1 pn enb vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u
XPP2 preset ed pn vdd33 sg13_hv_pmos w=0.5u l=2u
XPN1 preset enb vss vss sg13_hv_nmos w=0.5u l=0.5u
XPN2 preset ed vss vss sg13_hv_nmos w=0.5u l=4u
XW9  ed vss cparasitic c=5f
XW10 pn vss cparasitic c=2f
XW11 preset vss cparasitic c=5f

* Anti-windup clamp after the release. XQ is far weaker than its replica
* XQR, so it stays off in regulation, the 8 uA load included, and sinks the
* amplifier's current only once cz passes start by about 0.3 V.
XQR  start vq vq start sg13_hv_pmos w=10u l=1u
XRQ  vq vss vss rhigh w=0.5u l=680u                    $ 2 MOhm, about 0.2 uA in the replica
XQ   cz vq vss cz sg13_hv_pmos w=0.5u l=20u
XW5  vq vss cparasitic c=5f

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

XI3  enb en vss vss sg13_hv_nmos w=0.5u l=0.5u
XI4  enb en vdd33 vdd33 sg13_hv_pmos w=0.5u l=0.5u
XOFF ctrl enb vss vss sg13_hv_nmos w=0.5u l=0.5u       $ transconductor off when disabled

.ends klovan_ea
