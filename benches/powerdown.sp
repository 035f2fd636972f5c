* ----------------------------------------------------------------------------
* powerdown.sp: power-down current after regulation
* ----------------------------------------------------------------------------

.param pd_fall=1u pd_rise=20u sel_rise=1
.include benches/fixture.sp
.ic v(out_a)=-1.6 v(out_b)=0.037 v(xdut.xcha.xdrv.rail)=2.2 v(xdut.xcha.xea.cz)=0.92

.control
save v(pd) v(out_a) v(out_b) i(vdd) i(vdd12) i(vref) v(win_a_hi) v(win_a_lo) v(win_b_hi) v(win_b_lo) v(xdut.xcha.xcore.n1) v(xdut.xcha.xcore.n2) v(xdut.xcha.c1) v(xdut.xcha.c2) v(xdut.xcha.tap) v(xdut.xcha.ref06)
tran 1n 60u 0 10n uic
set wr_singlescale
set numdgt=16
set wr_vecnames
wrdata powerdown.txt v(pd) v(out_a) v(out_b) i(vdd) i(vdd12) i(vref) v(win_a_hi) v(win_a_lo) v(win_b_hi) v(win_b_lo) v(xdut.xcha.xcore.n1) v(xdut.xcha.xcore.n2) v(xdut.xcha.c1) v(xdut.xcha.c2) v(xdut.xcha.tap) v(xdut.xcha.ref06)
rusage time tranpoints
.endc
.end
