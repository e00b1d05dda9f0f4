* ctaz_amp nulling bench
* ---------------------------------------------------------------------------
* nulling.sp  ctaz_amp follower from power-down release to steady state
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Levels and timing
* ---------------------------------------------------------------------------
.param vin=0.6 iref=1u cload=2p
.param fclk=20k trelease=1u tstartup=200u periods=4 tmax=200n
.param tperiod={1/fclk}
.param tstop={trelease + tstartup + periods*tperiod}

* ---------------------------------------------------------------------------
* Sources and load
* ---------------------------------------------------------------------------
* IBIAS is sourced from VDD, so the supply current counts it, with 100 Mohm
* of source resistance (0.5 % of it at the pin level), without which 8 of
* 200 mismatch runs stopped on a time step too small at IBIAS. CLK rises
* at 0 and PD falls in 100 ns from {trelease}, since a 2 ns edge stopped
* 3 of 200 runs in the same way.
Vdd   vdd   0     {vdd}
Iib   vdd   ibias {iref}
Rib   ibias 0     100Meg
Vinp  inp   0     {vin}
Vclk  clk   0     pulse(0 {vdd} 0 2n 2n {tperiod/2 - 2n} {tperiod})
Vpd   pd    0     pwl(0 {vdd} {trelease} {vdd} {trelease + 100n} 0)
Cl    out   0     {cload}

Xdut  vdd 0 inp out out clk pd ibias ctaz_amp

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
* Gear at a maximum step of 200 ns with the default tolerances. Against
* reltol 1e-4, abstol 1e-13 and vntol 1e-7 it is about three times faster
* with the offset within 0.3 uV. Trap leaves a numerical alternation of
* about 19 uV on the nulling output.
.options method=gear maxord=2
.csparam tstop = {tstop}
.csparam tmax  = {tmax}
.csparam tlast = {tstop - 2*tperiod}
.csparam tfrom = {trelease + tstartup - tperiod}
.csparam tto   = {trelease + tstartup}
.csparam vhalf = {vdd/2}

.control
set num_threads=1
tran 20n $&tstop 0 $&tmax

let err     = v(out) - v(inp)
let err_abs = abs(err)
let idd     = -i(vdd)
meas tran offset_v     avg err          from=$&tlast to=$&tstop
meas tran startup_v    avg err_abs      from=$&tfrom to=$&tto
meas tran idd_a        avg idd          from=$&tlast to=$&tstop
meas tran vrefa_v      avg v(xdut.vrefa) from=$&tlast to=$&tstop
meas tran nh_end_v     avg v(xdut.nh)   from=$&tlast to=$&tstop
meas tran mh_end_v     avg v(xdut.mh)   from=$&tlast to=$&tstop

* hold levels when the reset opens
meas tran reset_open_s when v(xdut.rst)=$&vhalf fall=1
* The levels are read 20 ns before the reset opens, because phase 1
* closes its switches as the reset opens.
let topen = reset_open_s - 20e-9
meas tran nh_open_v    find v(xdut.nh)  at=$&topen
meas tran nr_open_v    find v(xdut.nr)  at=$&topen
meas tran mh_open_v    find v(xdut.mh)  at=$&topen
meas tran mr_open_v    find v(xdut.mr)  at=$&topen
meas tran vrefa_open_v find v(xdut.vrefa) at=$&topen

* dead times of the first clock period after the reset opens
meas tran dead_fall_s  trig v(xdut.p1) val=$&vhalf fall=1 targ v(xdut.p2) val=$&vhalf rise=1
meas tran dead_rise_s  trig v(xdut.p2) val=$&vhalf fall=1 targ v(xdut.p1) val=$&vhalf rise=2

let offset_uv     = offset_v*1e6
let startup_uv    = startup_v*1e6
let idd_ua        = idd_a*1e6
let reset_open_us = reset_open_s*1e6
let dead_fall_ns  = dead_fall_s*1e9
let dead_rise_ns  = dead_rise_s*1e9
let vrefa_step_mv = (vrefa_v - vrefa_open_v)*1e3
print offset_uv startup_uv idd_ua reset_open_us dead_fall_ns dead_rise_ns
print nh_open_v nr_open_v mh_open_v mr_open_v vrefa_v nh_end_v mh_end_v vrefa_step_mv
.endc
.end
