* main_amp steering limit of the auxiliary pair
* ---------------------------------------------------------------------------
* steer.sp  main_amp auxiliary correction swept to full steering
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Levels
* ---------------------------------------------------------------------------
.param vauxn=0.745 vin=0.6
.param iref=1u

* ---------------------------------------------------------------------------
* Sources and follower
* ---------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iib   vdd  ibias {iref}
Vpd   pd   0    0
Vinp  inp  0    dc {vin}
Vauxn auxn 0    dc {vauxn}
Vaux  auxp auxn dc 0

* follower, OUT on INN
Xdut  vdd 0 inp out auxp auxn out ibias pd main_amp

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.control
set num_threads=1

* operating point with AUXP at AUXN
op
echo steer-begin
echo itail = $&@n.xdut.xmta.nsg13_lv_nmos[ids]
echo gp = $&@n.xdut.xm2.nsg13_lv_nmos[gm]
echo gn = $&@n.xdut.xm1.nsg13_lv_nmos[gm]
echo gaux = $&@n.xdut.xm4.nsg13_lv_nmos[gm]
echo steer-end

* AUXP - AUXN from -400 mV to +400 mV in 1 mV steps
dc vaux -0.4 0.4 1m
let vd   = v(auxp) - v(auxn)
let corr = v(out) - v(inp)
let points = length(vd)
let k = 0
echo steer-begin
while k < points
  let x = vd[k]
  let y = corr[k]
  echo point $&x $&y
  let k = k + 1
end
echo steer-end
.endc
.end
