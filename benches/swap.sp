* ----------------------------------------------------------------------------
* swap.sp: channel swap from A regulating to B
* ----------------------------------------------------------------------------

.param pd_fall=1u pd_rise=1 sel_rise=20u
.include benches/fixture.sp
.ic v(out_a)=-1.6 v(out_b)=0.037 v(xdut.xcha.xdrv.rail)=2.2 v(xdut.xcha.xea.cz)=0.92

.control
save v(sel) v(out_a) v(out_b) i(vdd) i(vdd12) i(vref) v(win_a_hi) v(win_a_lo) v(win_b_hi) v(win_b_lo) v(xdut.xchb.xcore.n1) v(xdut.xchb.xcore.n2) v(xdut.xchb.c1) v(xdut.xchb.c2)
tran 1n 300u 0 10n uic
set wr_singlescale
set numdgt=16
set wr_vecnames
wrdata swap.txt v(sel) v(out_a) v(out_b) i(vdd) i(vdd12) i(vref) v(win_a_hi) v(win_a_lo) v(win_b_hi) v(win_b_lo) v(xdut.xchb.xcore.n1) v(xdut.xchb.xcore.n2) v(xdut.xchb.c1) v(xdut.xchb.c2)
rusage time tranpoints
.endc
.end
