* ----------------------------------------------------------------------------
* steady.sp: channel A regulating from -1.600 V, rated load
* ----------------------------------------------------------------------------

.param pd_start={vdd12} pd_edge1=1u pd_edge2=1 sel_rise=1 clock_delay=100n
.include benches/fixture.sp
.ic v(out_a)=-1.6 v(out_b)=0.037 v(xdut.xcha.xdrv.rail)=2.2 v(xdut.xcha.xea.cz)=0.92

.control
save v(pd) v(out_a) v(out_b) i(vdd) i(vdd12) i(vref) v(win_a_hi) v(win_a_lo) v(win_b_hi) v(win_b_lo) @n.xdut.xcha.xcore.xd1.nsg13_hv_pmos[ijd] @n.xdut.xcha.xcore.xd2.nsg13_hv_pmos[ijs]
+ v(xdut.xcha.xcore.n1) v(xdut.xcha.xcore.n2) v(xdut.xcha.c1) v(xdut.xcha.c2) v(xdut.xcha.xdrv.rail)
tran 1n 80u 0 10n uic
set wr_singlescale
set numdgt=16
set wr_vecnames
wrdata steady.txt v(pd) v(out_a) v(out_b) i(vdd) i(vdd12) i(vref) v(win_a_hi) v(win_a_lo) v(win_b_hi) v(win_b_lo) v(xdut.xcha.xcore.n1) v(xdut.xcha.xcore.n2) v(xdut.xcha.c1) v(xdut.xcha.c2) v(xdut.xcha.xdrv.rail) @n.xdut.xcha.xcore.xd1.nsg13_hv_pmos[ijd] @n.xdut.xcha.xcore.xd2.nsg13_hv_pmos[ijs]
rusage time tranpoints
.endc
.end
