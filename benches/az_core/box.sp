* az_core box bench at the generated VREFA
* ---------------------------------------------------------------------------
* box.sp  az_core auxiliary gain around the level of vrefa_ref
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Levels
* ---------------------------------------------------------------------------
.param dout=0 dauxp=0 dauxn=0 vin=0.6
.param iref=1u

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* The reference has its own supply source, so that its current can be
* printed, and its inputs sit at {vin} from a source of their own, so that
* neither the servo on INN nor the AC source on INP reaches VREFA.
Vddr  vddr 0    {vdd}
Iibr  vddr ibr  {iref}
Vrin  rin  0    {vin}
Xref  vddr 0 rin rin ibr vrefa vrefa_ref

* ---------------------------------------------------------------------------
* Sources and load
* ---------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iib   vdd  ibias {iref}
Vinp  inp  0    dc {vin} ac 1
Vinac inac 0    dc 0    ac 0
Bauxp auxq 0    v = v(vrefa) + {dauxp}
Vauxp auxp auxq dc 0    ac 0
Bauxn auxn 0    v = v(vrefa) + {dauxn}
Cout  out  0    5p

* Without a first guess the operating point can fail to converge at some
* box corners, and it then settles on a state with OUT near VDD.
.nodeset v(out)=0.75 v(vrefa)=0.75

* The servo moves INN by at most 50 mV so that OUT sits {dout} from VREFA
* at DC. Its 1 GH into 1 F resonates near 5 uHz, five decades below the
* 1 Hz read-out, where the 1 F holds INN at AC ground and the loop is open.
Bsrv  srv  0    v = {vin} + 0.05*tanh(2000*(v(out) - v(vrefa) - {dout}))
Lsrv  srv  inn  1G
Csrv  inn  inac 1

Xdut  vdd 0 inp inn auxp auxn out ibias az_core

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.control
set num_threads=1

op
let vrefa_v = v(vrefa)
let out_mv  = (v(out) - v(vrefa))*1e3
let inn_mv  = (v(inn) - v(inp))*1e3
let ref_idd_ua = -i(vddr)*1e6
print vrefa_v out_mv inn_mv ref_idd_ua

* primary input alone, then auxiliary input alone
ac dec 10 0.1 1e8
meas ac gain_db find vdb(out) at=1
alter vinp acmag=0
alter vauxp acmag=1
ac dec 10 0.1 1e8
meas ac aux_gain_db find vdb(out) at=1
.endc
.end
