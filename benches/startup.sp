* ----------------------------------------------------------------------------
* startup.sp: channel A start-up from power-down, outputs at 0 V
* ----------------------------------------------------------------------------

.param pd_start={vdd12} pd_edge1=1u pd_edge2=1 sel_rise=1 clock_delay=100n
.include benches/fixture.sp
.ic v(out_a)=0 v(out_b)=0

.control
save v(pd) v(out_a) v(out_b) i(vdd) i(vdd12) i(vref) v(win_a_hi) v(win_a_lo) v(win_b_hi) v(win_b_lo) v(xdut.xcha.xcore.n1) v(xdut.xcha.xcore.n2) v(xdut.xcha.c1) v(xdut.xcha.c2) @n.xdut.xcha.xcore.xd1.nsg13_hv_pmos[ijd] @n.xdut.xcha.xcore.xd2.nsg13_hv_pmos[ijs]
tran 1n 220u 0 10n uic
set wr_singlescale
set numdgt=16
set wr_vecnames
wrdata startup.txt v(pd) v(out_a) v(out_b) i(vdd) i(vdd12) i(vref) v(win_a_hi) v(win_a_lo) v(win_b_hi) v(win_b_lo) v(xdut.xcha.xcore.n1) v(xdut.xcha.xcore.n2) v(xdut.xcha.c1) v(xdut.xcha.c2) @n.xdut.xcha.xcore.xd1.nsg13_hv_pmos[ijd] @n.xdut.xcha.xcore.xd2.nsg13_hv_pmos[ijs]
rusage time tranpoints
.endc
.end
