* ----------------------------------------------------------------------------
* loadstep.sp: channel A load step from 4 to 8 uA
* ----------------------------------------------------------------------------

.param pd_start={vdd12} pd_edge1=1u pd_edge2=1 sel_rise=1 clock_delay=100n
.include benches/fixture.sp
.ic v(out_a)=-1.6 v(out_b)=0.037 v(xdut.xcha.xdrv.rail)=2.2 v(xdut.xcha.xea.cz)=0.92

* second 4 uA of load, one edge
Istep 0 out_a pwl(0 0 70u 0 70.005u 4u)

.control
save v(out_a) v(out_b) @istep[current]
tran 1n 130u 0 10n uic
set wr_singlescale
set numdgt=16
set wr_vecnames
wrdata loadstep.txt v(out_a) v(out_b) @istep[current]
rusage time tranpoints
.endc
.end
