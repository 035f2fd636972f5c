* ----------------------------------------------------------------------------
* klovan_drv.sp: current-fed pump drive with start replica
* ----------------------------------------------------------------------------

.subckt klovan_drv ctrl start en ph1 ph2 c1 c2 vdd33 vss

* ----------------------------------------------------------------------------
* Transconductor and mirror
* ----------------------------------------------------------------------------

XGM  gd ctrl gs vss sg13_hv_nmos w=2u l=2u         $ narrow, so ctrl regulates at the level of the amplifier's d1
XRS  gs gsw vss rhigh w=0.5u l=13.6u              $ 40 kOhm, Gm near 10 uS and tracking rhigh
XGE  gsw en vss vss sg13_hv_nmos w=4u l=0.5u      $ enable
XMD  gd gd vdd33 vdd33 sg13_hv_pmos w=2u l=1u     $ mirror input
XMS1 rail gd vdd33 vdd33 sg13_hv_pmos w=2u l=1u   $ series device, six units for 1:6
XMS2 rail gd vdd33 vdd33 sg13_hv_pmos w=2u l=1u
XMS3 rail gd vdd33 vdd33 sg13_hv_pmos w=2u l=1u
XMS4 rail gd vdd33 vdd33 sg13_hv_pmos w=2u l=1u
XMS5 rail gd vdd33 vdd33 sg13_hv_pmos w=2u l=1u
XMS6 rail gd vdd33 vdd33 sg13_hv_pmos w=2u l=1u
XMO  gd en vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u   $ mirror off when disabled
XW1  gd vss cparasitic c=20f

* ----------------------------------------------------------------------------
* Start replica of the transconductor at the steady current
* ----------------------------------------------------------------------------

XRP  rfa enb vdd33 vdd33 sg13_hv_pmos w=1u l=0.5u $ feed off when disabled
XRF  rfa start vss rhigh w=0.5u l=300u             $ 900 kOhm feed, about 2.5 uA, above the 4 uA load's need
XRG  start start rs vss sg13_hv_nmos w=2u l=2u   $ same device as XGM
XRR  rs ren vss rhigh w=0.5u l=13.6u               $ same as XRS
XRE  ren en vss vss sg13_hv_nmos w=4u l=0.5u      $ same as XGE
XRZ  start enb vss vss sg13_hv_nmos w=0.5u l=0.5u $ start at 0 when disabled
XW2  start vss cparasitic c=20f

* enable inverter
XIN  enb en vss vss sg13_hv_nmos w=0.5u l=0.5u
XIP  enb en vdd33 vdd33 sg13_hv_pmos w=0.5u l=0.5u

* ----------------------------------------------------------------------------
* Rail and clock drivers
* ----------------------------------------------------------------------------

XCR  rail vss cap_cmim w=100u l=100u              $ 15 pF rail decoupling
XW3  rail vss cparasitic c=100f

* Rail clamp. The series current keeps the mirror's full value in start-up
* and a swap, and the shunt takes what the pump cannot, so the pump nodes
* and D2 stay near their regulated levels. The PMOS pair tracks the pump
* diodes' threshold. The knee (1 uA) sits near 2.3 V at tt and 2.55 V at
* ss_cold.
XCP1 rail cp1 cp1 rail sg13_hv_pmos w=1u l=4u
XCP2 cp1 cp2 cp2 cp1 sg13_hv_pmos w=1u l=4u
XRCL cp2 vss vss rhigh w=0.5u l=680u              $ 2 MOhm
XSH  rail cp2 vss vss sg13_hv_nmos w=40u l=0.5u ng=4 $ 100 uA within 0.4 V of the knee
XW4  cp1 vss cparasitic c=5f
XW5  cp2 vss cparasitic c=10f

* The driver n-wells sit on vdd33, not on the rail. With the wells on the
* rail, the drain junctions forward-biased into the rail at each edge and the
* transient failed to converge.
XP1  c1 ph1 rail vdd33 sg13_hv_pmos w=10u l=0.45u ng=2 $ 30 pF in about 30 ns
XN1  c1 ph1 vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XP2  c2 ph2 rail vdd33 sg13_hv_pmos w=10u l=0.45u ng=2
XN2  c2 ph2 vss vss sg13_hv_nmos w=4u l=0.45u ng=2

.ends klovan_drv
