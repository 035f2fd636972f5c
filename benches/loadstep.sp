* ----------------------------------------------------------------------------
* loadstep.sp: channel A load step from 4 to 8 uA
* ----------------------------------------------------------------------------

.param pd_fall=1u pd_rise=1 sel_rise=1
.include benches/fixture.sp
.ic v(out_a)=-1.6 v(out_b)=0

* second 4 uA of load, one edge
Istep 0 out_a pwl(0 0 140u 0 140.005u 4u)

.control
save v(out_a) v(out_b)
tran 1n 220u uic
set wr_singlescale
set wr_vecnames
wrdata loadstep.txt v(out_a) v(out_b)
rusage time tranpoints
.endc
.end
