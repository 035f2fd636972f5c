* ----------------------------------------------------------------------------
* pump.sp: current-fed pump at three rail currents and three outputs
* ----------------------------------------------------------------------------

* Seven drives and cores. Each rail is fed by a current, as the mirror feeds
* it, with the transconductor off (ctrl at 0 V), and each output is held.
* The rail then settles where the pump and the rail clamp take that current,
* within the first eight periods. The low feed runs at -1.6 V alone, near
* regulation; a start or a swap feeds the rail with the mirror's full current.

Vdd    vdd33  0 {vdd}
Vref   vref_s 0 1.2
Rref   vref_s vref 100
Von    on     0 {vdd}
Ven    en     0 {vdd}
Vph1   ph1    0 pulse(0 {vdd} 100n 5n 5n 313n 667n)
Vph2   ph2    0 pulse(0 {vdd} 433.5n 5n 5n 313n 667n)

* rail feeds 15, 50 and 90 uA (rows), outputs -0.4, -1.0 and -1.6 V (columns)
.param ia=15u ib=50u ic=90u ua=-0.4 ub=-1.0 uc=-1.6

.subckt pumpcell ph1 ph2 en on vref vdd33 vss out rail
XD  vss start en ph1 ph2 c1 c2 vdd33 vss klovan_drv
XC  c1 c2 out vss vref on tap ref06 thr_hi thr_lo vdd33 vss klovan_core
Vr  rail xd.rail 0
.ends pumpcell

Xac ph1 ph2 en on vref vdd33 0 oac rac pumpcell
Xba ph1 ph2 en on vref vdd33 0 oba rba pumpcell
Xbb ph1 ph2 en on vref vdd33 0 obb rbb pumpcell
Xbc ph1 ph2 en on vref vdd33 0 obc rbc pumpcell
Xca ph1 ph2 en on vref vdd33 0 oca rca pumpcell
Xcb ph1 ph2 en on vref vdd33 0 ocb rcb pumpcell
Xcc ph1 ph2 en on vref vdd33 0 occ rcc pumpcell
Iac 0 rac {ia}
Iba 0 rba {ib}
Ibb 0 rbb {ib}
Ibc 0 rbc {ib}
Ica 0 rca {ic}
Icb 0 rcb {ic}
Icc 0 rcc {ic}
Voac oac 0 {uc}
Voba oba 0 {ua}
Vobb obb 0 {ub}
Vobc obc 0 {uc}
Voca oca 0 {ua}
Vocb ocb 0 {ub}
Vocc occ 0 {uc}

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save i(voac) v(xac.xd.rail) @n.xac.xd.xsh.nsg13_hv_nmos[ids] @n.xac.xd.xcp1.nsg13_hv_pmos[ids]
+ i(voba) v(xba.xd.rail) @n.xba.xd.xsh.nsg13_hv_nmos[ids] @n.xba.xd.xcp1.nsg13_hv_pmos[ids]
+ i(vobb) v(xbb.xd.rail) @n.xbb.xd.xsh.nsg13_hv_nmos[ids] @n.xbb.xd.xcp1.nsg13_hv_pmos[ids]
+ i(vobc) v(xbc.xd.rail) @n.xbc.xd.xsh.nsg13_hv_nmos[ids] @n.xbc.xd.xcp1.nsg13_hv_pmos[ids]
+ i(voca) v(xca.xd.rail) @n.xca.xd.xsh.nsg13_hv_nmos[ids] @n.xca.xd.xcp1.nsg13_hv_pmos[ids]
+ i(vocb) v(xcb.xd.rail) @n.xcb.xd.xsh.nsg13_hv_nmos[ids] @n.xcb.xd.xcp1.nsg13_hv_pmos[ids]
+ i(vocc) v(xcc.xd.rail) @n.xcc.xd.xsh.nsg13_hv_nmos[ids] @n.xcc.xd.xcp1.nsg13_hv_pmos[ids]
tran 1n 10.1u 0 10n

* output current, rail and clamp current of each cell
let iout_ac = -i(voac)
let rail_ac = v(xac.xd.rail)
let ish_ac = @n.xac.xd.xsh.nsg13_hv_nmos[ids] + @n.xac.xd.xcp1.nsg13_hv_pmos[ids]
let iout_ba = -i(voba)
let rail_ba = v(xba.xd.rail)
let ish_ba = @n.xba.xd.xsh.nsg13_hv_nmos[ids] + @n.xba.xd.xcp1.nsg13_hv_pmos[ids]
let iout_bb = -i(vobb)
let rail_bb = v(xbb.xd.rail)
let ish_bb = @n.xbb.xd.xsh.nsg13_hv_nmos[ids] + @n.xbb.xd.xcp1.nsg13_hv_pmos[ids]
let iout_bc = -i(vobc)
let rail_bc = v(xbc.xd.rail)
let ish_bc = @n.xbc.xd.xsh.nsg13_hv_nmos[ids] + @n.xbc.xd.xcp1.nsg13_hv_pmos[ids]
let iout_ca = -i(voca)
let rail_ca = v(xca.xd.rail)
let ish_ca = @n.xca.xd.xsh.nsg13_hv_nmos[ids] + @n.xca.xd.xcp1.nsg13_hv_pmos[ids]
let iout_cb = -i(vocb)
let rail_cb = v(xcb.xd.rail)
let ish_cb = @n.xcb.xd.xsh.nsg13_hv_nmos[ids] + @n.xcb.xd.xcp1.nsg13_hv_pmos[ids]
let iout_cc = -i(vocc)
let rail_cc = v(xcc.xd.rail)
let ish_cc = @n.xcc.xd.xsh.nsg13_hv_nmos[ids] + @n.xcc.xd.xcp1.nsg13_hv_pmos[ids]
wrdata pump.txt iout_ac rail_ac ish_ac iout_ba rail_ba ish_ba
+ iout_bb rail_bb ish_bb iout_bc rail_bc ish_bc
+ iout_ca rail_ca ish_ca iout_cb rail_cb ish_cb
+ iout_cc rail_cc ish_cc
rusage time tranpoints traniter rejected
.endc
.end
