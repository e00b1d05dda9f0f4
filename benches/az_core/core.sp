* az_core core bench
* ---------------------------------------------------------------------------
* core.sp  az_core primary and auxiliary gain
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Levels
* ---------------------------------------------------------------------------
.param vout=0.745 vauxp=0.745 vauxn=0.745 vin=0.6
.param iref=1u

* ---------------------------------------------------------------------------
* Sources and load
* ---------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iib   vdd  ibias {iref}
Vinp  inp  0    dc {vin} ac 1
Vinac inac 0    dc 0    ac 0
Vauxp auxp 0    dc {vauxp} ac 0
Vauxn auxn 0    dc {vauxn}
Cout  out  0    5p

* The servo moves INN by at most 50 mV so that OUT sits at {vout} at DC.
* Its 1 GH into 1 F resonates near 5 uHz, five decades below the 1 Hz
* read-out, where the 1 F holds INN at AC ground and the loop is open.
Bsrv  srv  0    v = {vin} + 0.05*tanh(2000*(v(out) - {vout}))
Lsrv  srv  inn  1G
Csrv  inn  inac 1

Xdut  vdd 0 inp inn auxp auxn out ibias az_core

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.control
set num_threads=1

op
let out_v   = v(out)
let inn_mv  = (v(inn) - v(inp))*1e3
let xr_v    = v(xdut.xr)
let pr_v    = v(xdut.pr)
let vbn_v   = v(xdut.vbn)
let vbp_v   = v(xdut.vbp)
let tailp_v = v(xdut.tailp)
let idd_ua  = -i(vdd)*1e6
print out_v inn_mv xr_v pr_v vbn_v vbp_v tailp_v idd_ua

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
