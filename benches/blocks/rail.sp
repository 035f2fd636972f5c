* ----------------------------------------------------------------------------
* rail.sp: rail pole at the 4 and 8 uA loads
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, phases and held output
* ----------------------------------------------------------------------------

vsup   vdd33  0      {vdd}
ven    en     0      {vdd}
von    on     0      {vdd}
vidle  idle   0      {vdd}
voth   other  0      0
vrs    vrefs  0      1.2
rrs    vrefs  vref   100
vout   out    0      -1.6

* 1.5 MHz phases, as in pump.sp
vph1   ph1    0      pulse(0 {vdd} 0 5n 5n 313n 667n)
vph2   ph2    0      pulse(0 {vdd} 333n 5n 5n 313n 667n)

* ctrl steps, written at run time
vctl   ctrl   0      pwl(0 0 1u 0)

* ----------------------------------------------------------------------------
* Drive and pump
* ----------------------------------------------------------------------------

xd     ctrl  start  en  ph1  ph2  c1  c2  vdd33  0  klovan_drv
xc     c1  c2  out  other  vref  on  tap  ref06  thr_hi  thr_lo  vdd33  0  klovan_core

* ----------------------------------------------------------------------------
* Copies of the drive for the search and the rail capacitance
* ----------------------------------------------------------------------------

* series current against ctrl, for the search
xds    ctrl  starts  en  idle  idle  c1s  c2s  vdd33  0  klovan_drv
vs     xds.rail  0  1.8

* idle, for the rail capacitance
xdc    0  startc  0  idle  idle  c1c  c2c  vdd33  0  klovan_drv
vcr    xdc.rail  0  dc 1.8 ac 1

.control
* Both copies hold their rails at 1.8 V, below the clamp's knee, so that the
* search sees the mirror alone and the admittance holds the capacitor, wiring
* and junctions but no clamp conductance.
save i(vcr) i(vs) i(vout) v(xd.rail) @n.xd.xms1.nsg13_hv_pmos[ids] @n.xd.xms2.nsg13_hv_pmos[ids]
+ @n.xd.xms3.nsg13_hv_pmos[ids] @n.xd.xms4.nsg13_hv_pmos[ids] @n.xd.xms5.nsg13_hv_pmos[ids] @n.xd.xms6.nsg13_hv_pmos[ids]
let period = 667n
let first  = 20*period
let length = 14*period
let window = 8*period

* ----------------------------------------------------------------------------
* Rail capacitance
* ----------------------------------------------------------------------------

ac lin 1 100k 100k
let c_rail    = -imag(i(vcr))/(2*pi*100k)
let rail_c_pf = c_rail*1e12
set rail_c = "$&c_rail"
echo "rail_c_pf = $&rail_c_pf"

* ----------------------------------------------------------------------------
* Coarse levels, series current 5 to 35 uA in 3 uA steps
* ----------------------------------------------------------------------------

dc vctl 0 2.5 5m
let imax = vecmax(i(vs))
set levels = ( )
let k = 0
while k < 11
  let target = 5u + 3u*k
  if target < imax
    meas dc c_at when i(vs)=$&target cross=1
    set levels = ( $levels $&c_at )
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Coarse pass, then a pair of steps around each load
* ----------------------------------------------------------------------------

set pass = 1
set go = yes
repeat 2
  if $go = yes

    * ctrl steps, the first one longer while the pump starts
    let stop  = first
    let count = 0
    foreach level $levels
      if count = 0
        set points = ( 0 $level )
      else
        let edge = stop + 1n
        set points = ( $points $&stop $last $&edge $level )
        let stop = stop + length
      end
      set last = $level
      let count = count + 1
    end
    alter @vctl[pwl] = [ $points $&stop $last ]
    tran 2n $&stop

    * The series current is read from the mirror's output devices, because
    * the rail clamp takes part of it before the pump.
    let iseries = @n.xd.xms1.nsg13_hv_pmos[ids] + @n.xd.xms2.nsg13_hv_pmos[ids] + @n.xd.xms3.nsg13_hv_pmos[ids]
    let iseries = iseries + @n.xd.xms4.nsg13_hv_pmos[ids] + @n.xd.xms5.nsg13_hv_pmos[ids] + @n.xd.xms6.nsg13_hv_pmos[ids]

    * averages over the last eight periods of each step
    compose ctl values $levels
    let n     = length(ctl)
    let iout  = vector(n)
    let iser  = vector(n)
    let vrail = vector(n)
    let k = 0
    while k < n
      let t2 = first + k*length
      let t1 = t2 - window
      meas tran i_out avg i(vout) from=$&t1 to=$&t2
      meas tran i_ser avg iseries from=$&t1 to=$&t2
      meas tran v_rail avg v(xd.rail) from=$&t1 to=$&t2
      let iout[k]  = -i_out
      let iser[k]  = i_ser
      let vrail[k] = v_rail
      let k = k + 1
    end

    if $pass = 1
      * ctrl at each load by interpolation, then 5 % of the series current
      * either side of it
      set levels = ( )
      let loads = 0
      foreach load 4u 8u
        let at = 0
        let k = 1
        while k < n
          if at = 0 and iout[k] >= $load and iout[k-1] < $load
            let at = k
          end
          let k = k + 1
        end
        if at > 0
          let share  = ($load - iout[at-1])/(iout[at] - iout[at-1])
          let c_load = ctl[at-1] + share*(ctl[at] - ctl[at-1])
          let i_load = iser[at-1] + share*(iser[at] - iser[at-1])
          let slope  = (iser[at] - iser[at-1])/(ctl[at] - ctl[at-1])
          let c_low  = c_load - 0.05*i_load/slope
          let c_high = c_load + 0.05*i_load/slope
          set levels = ( $levels $&c_low $&c_high )
          let loads = loads + 1
        end
      end
      if loads < 2
        set go = no
        echo "4 or 8 uA not reached on the coarse steps: no rail figures"
      end
    else
      let c_rail = $rail_c
      let iseries_4u_ua    = (iser[0] + iser[1])/2*1e6
      let iout_4u_ua       = (iout[0] + iout[1])/2*1e6
      let rail_4u_v        = (vrail[0] + vrail[1])/2
      let g_4u             = (iser[1] - iser[0])/(vrail[1] - vrail[0])
      let rail_g_4u_us     = g_4u*1e6
      let rail_pole_4u_khz = g_4u/(2*pi*c_rail)/1e3
      let iseries_8u_ua    = (iser[2] + iser[3])/2*1e6
      let iout_8u_ua       = (iout[2] + iout[3])/2*1e6
      let rail_8u_v        = (vrail[2] + vrail[3])/2
      let g_8u             = (iser[3] - iser[2])/(vrail[3] - vrail[2])
      let rail_g_8u_us     = g_8u*1e6
      let rail_pole_8u_khz = g_8u/(2*pi*c_rail)/1e3
      echo "iout_4u_ua = $&iout_4u_ua"
      echo "iseries_4u_ua = $&iseries_4u_ua"
      echo "rail_4u_v = $&rail_4u_v"
      echo "rail_g_4u_us = $&rail_g_4u_us"
      echo "rail_pole_4u_khz = $&rail_pole_4u_khz"
      echo "iout_8u_ua = $&iout_8u_ua"
      echo "iseries_8u_ua = $&iseries_8u_ua"
      echo "rail_8u_v = $&rail_8u_v"
      echo "rail_g_8u_us = $&rail_g_8u_us"
      echo "rail_pole_8u_khz = $&rail_pole_8u_khz"
    end
  end
  set pass = 2
end
.endc

.end
