* ----------------------------------------------------------------------------
* drive.sp: series current, start value, rail clamp and rail capacitance
* ----------------------------------------------------------------------------

Vdd    vdd33  0 {vdd}
Ven    en     0 {vdd}
Vlow   low    0 0

* series current against ctrl, the rail held at 2.3 V, phases stopped
Vctl   ctrl   0 0
XS     ctrl start en low low c1s c2s vdd33 0 klovan_drv
Vrs    xs.rail 0 2.3

* rail clamp and rail capacitance, the transconductor off
XK     low startk en low low c1k c2k vdd33 0 klovan_drv
Vrk    xk.rail 0 dc 1.8 ac 1

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save i(vrk) v(start) v(ctrl) v(xk.rail) @n.xs.xms1.nsg13_hv_pmos[ids] @n.xs.xms2.nsg13_hv_pmos[ids]
+ @n.xs.xms3.nsg13_hv_pmos[ids] @n.xs.xms4.nsg13_hv_pmos[ids] @n.xs.xms5.nsg13_hv_pmos[ids]
+ @n.xs.xms6.nsg13_hv_pmos[ids]

* rail capacitance at 1.8 V, below the clamp's knee
ac lin 1 100k 100k
let c_rail_pf = -imag(i(vrk))/(2*pi*100k)*1e12
echo "rail_c_pf = $&c_rail_pf"

* start value of ctrl, from the replica
op
let start_v = v(start)
echo "start_v = $&start_v"

* series current, ctrl 0 to 2.5 V
dc vctl 0 2.5 10m
let ctrl = v(ctrl)
let is = @n.xs.xms1.nsg13_hv_pmos[ids] + @n.xs.xms2.nsg13_hv_pmos[ids] + @n.xs.xms3.nsg13_hv_pmos[ids]
let is = is + @n.xs.xms4.nsg13_hv_pmos[ids] + @n.xs.xms5.nsg13_hv_pmos[ids] + @n.xs.xms6.nsg13_hv_pmos[ids]
wrdata drive_series.txt ctrl is

* clamp current into the rail, 1.8 to 3.0 V
dc vrk 1.8 3.0 10m
let rail = v(xk.rail)
let ish = -i(vrk)
wrdata drive_clamp.txt rail ish
.endc
.end
