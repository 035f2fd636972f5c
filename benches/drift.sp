* ----------------------------------------------------------------------------
* drift.sp: channel A output at -40, 27 and 105 C
* ----------------------------------------------------------------------------

.param pd_start={vdd12} pd_edge1=1u pd_edge2=1 sel_rise=1 clock_delay=100n
.include benches/fixture.sp
.ic v(out_a)=-1.6 v(out_b)=0.037 v(xdut.xcha.xdrv.rail)=2.2 v(xdut.xcha.xea.cz)=0.92

.control
save v(out_a)
set wr_singlescale
set numdgt=16
set wr_vecnames
option temp=-40
tran 1n 80u 0 10n uic
wrdata drift_cold.txt v(out_a)
option temp=27
tran 1n 80u 0 10n uic
wrdata drift_room.txt v(out_a)
option temp=105
tran 1n 80u 0 10n uic
wrdata drift_hot.txt v(out_a)
rusage time tranpoints traniter rejected
.endc
.end
