* az_core steering limit of the auxiliary pair
* ---------------------------------------------------------------------------
* steer.sp  az_core auxiliary correction swept to full steering
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Levels
* ---------------------------------------------------------------------------
.param vout=0.745 vauxn=0.745 vin=0.6
.param iref=1u

* ---------------------------------------------------------------------------
* Sources and servo
* ---------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iib   vdd  ibias {iref}
Vinp  inp  0    dc {vin}
Vauxn auxn 0    dc {vauxn}
Vhold hold 0    dc {vout}
Vaux  auxp auxn dc 0

* As in the core bench, INN is servoed so that OUT sits at {vout}, the
* hold level, and INN - INP is the correction. The servo reaches 200 mV
* against the core bench's 50 mV, so it never clamps before the pair
* is fully steered.
Bsrv  inn  0    v = {vin} + 0.2*tanh(2000*(v(out) - v(hold)))

Xdut  vdd 0 inp inn auxp auxn out ibias az_core

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.control
set num_threads=1

* operating point with AUXP at AUXN
op
echo steer-begin
echo itail = $&@n.xdut.xmta.nsg13_lv_nmos[ids]
echo gp = $&@n.xdut.xm1.nsg13_lv_nmos[gm]
echo gn = $&@n.xdut.xm2.nsg13_lv_nmos[gm]
echo gaux = $&@n.xdut.xm3.nsg13_lv_nmos[gm]
echo steer-end

* AUXP - AUXN from -600 mV to +600 mV in 1 mV steps. The long auxiliary
* pair needs up to 0.5 V to steer fully, so the top of the sweep takes
* AUXP above VDD. Only the side below AUXN is inside the supply at every
* condition.
dc vaux -0.6 0.6 1m
let vd   = v(auxp) - v(auxn)
let corr = v(inn) - v(inp)
let held = v(out) - v(hold)
let points = length(vd)
let k = 0
echo steer-begin
while k < points
  let x = vd[k]
  let y = corr[k]
  let z = held[k]
  echo point $&x $&y $&z
  let k = k + 1
end
echo steer-end
.endc
.end
