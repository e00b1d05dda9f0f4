* core.sp  az_core primary and auxiliary gain

* ---------------------------------------------------------------------------
* Sources and load
* ---------------------------------------------------------------------------
.param vaux=0.74
Vdd   vdd  0    {vdd}
Iib   vdd  ibias 1u
Vinp  inp  0    dc 0.6  ac 1
Vinn  inn  0    dc 0.6
Vauxp auxp 0    dc {vaux} ac 0
* 1 GH into 1 F closes the auxiliary loop at DC, so OUT settles at the auxiliary level, while at the 1 Hz read-out the 1 F holds AUXN at AC ground and the 1 GH keeps the loop open
Lfb   out  auxn 1G
Cfb   auxn 0    1
Cout  out  0    5p

Xdut  vdd 0 inp inn auxp auxn out ibias az_core

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.control
set num_threads=1

op
let out_v   = v(out)
let xr_v    = v(xdut.xr)
let vbn_v   = v(xdut.vbn)
let taila_v = v(xdut.taila)
let idd_ua  = -i(vdd)*1e6
print out_v xr_v vbn_v taila_v idd_ua

* primary input alone, then auxiliary input alone
ac dec 10 0.1 1e8
meas ac gain_db find vdb(out) at=1
alter vinp acmag=0
alter vauxp acmag=1
ac dec 10 0.1 1e8
meas ac aux_gain_db find vdb(out) at=1

let alpha = 10^((ac1.gain_db - ac2.aux_gain_db)/20)
print alpha
.endc
.end
