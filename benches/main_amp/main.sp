* main_amp main bench
* ---------------------------------------------------------------------------
* main.sp  main_amp open-loop gain, unity-gain frequency and phase margin
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Levels
* ---------------------------------------------------------------------------
.param vaux=0.745 vauxn=0.745 vin=0.6 vshift=0
.param iref=1u
.param cload=2p lhold=1p chold=5p

* ---------------------------------------------------------------------------
* Sources and load
* ---------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iib   vdd  ibias {iref}
Vpd   pd   0    0
Vinp  inp  0    dc {vin} ac 1
Vinac inac 0    dc 0    ac 0
Vauxp auxs 0    dc {vaux}
Vauxn auxt 0    dc {vauxn}
Cl    out  0    {cload}

* Hold network of the auxiliary inputs. At the default 1 pH the sources
* drive AUXP and AUXN. Rows of the block's real load set {lhold} to 1 GH,
* so AUXP and AUXN sit on {chold} as on Cm and its replica. Those rows
* hold the phase margin only, because 1 GH with 5 pF resonates near the
* 1 Hz gain read-out.
Lauxp auxs auxp {lhold}
Lauxn auxt auxn {lhold}
Cauxp auxp 0    {chold}
Cauxn auxn 0    {chold}

* A buffer closes the follower loop at DC through 1 GH into INN, and 1 F
* holds INN at AC ground. The two resonate near 5 uHz, and OUT sees no
* inductor, so the gain read at 1 Hz is the open-loop gain. The buffer
* subtracts {vshift}, so OUT settles that far from INP.
Bsrv  srv  0    v = v(out) - {vshift}
Lsrv  srv  inn  1G
Csrv  inn  inac 1

Xdut  vdd 0 inp inn auxp auxn out ibias pd main_amp

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.control
set num_threads=1

op
let idd_ua  = -i(vdd)*1e6
let vos_mv  = (v(out) - v(inp))*1e3
let o1_v    = v(xdut.o1)
let xr_v    = v(xdut.xr)
let out_v   = v(out)
print idd_ua vos_mv o1_v xr_v out_v

* saturation margins, Vds - Vdsat, of the stack and the output device
let m2_mv  = (@n.xdut.xm2.nsg13_lv_nmos[vds]  - @n.xdut.xm2.nsg13_lv_nmos[vdss])*1e3
let m8_mv  = (@n.xdut.xm8.nsg13_lv_pmos[vds]  - @n.xdut.xm8.nsg13_lv_pmos[vdss])*1e3
let m5_mv  = (@n.xdut.xm5.nsg13_lv_nmos[vds]  - @n.xdut.xm5.nsg13_lv_nmos[vdss])*1e3
let m6_mv  = (@n.xdut.xm6.nsg13_lv_nmos[vds]  - @n.xdut.xm6.nsg13_lv_nmos[vdss])*1e3
let m9_mv  = (@n.xdut.xm9.nsg13_lv_pmos[vds]  - @n.xdut.xm9.nsg13_lv_pmos[vdss])*1e3
let m10_mv = (@n.xdut.xm10.nsg13_lv_pmos[vds] - @n.xdut.xm10.nsg13_lv_pmos[vdss])*1e3
let m11_mv = (@n.xdut.xm11.nsg13_lv_pmos[vds] - @n.xdut.xm11.nsg13_lv_pmos[vdss])*1e3
print m2_mv m8_mv m5_mv m6_mv m9_mv m10_mv m11_mv

ac dec 40 0.1 1e9
meas ac gain_db find vdb(out) at=1
meas ac ugf when vdb(out)=0
let phase_out = cph(v(out))
meas ac phase_ugf find phase_out when vdb(out)=0
let gbw_mhz = ugf/1e6
let pm_deg  = 180 + phase_ugf*180/pi
print gbw_mhz pm_deg
.endc
.end
