* main_amp power-down bench
* ---------------------------------------------------------------------------
* pd.sp  main_amp supply current with power-down asserted
* ---------------------------------------------------------------------------

* IBIAS is left open, as the chip's bias reference is off with PD.
Vdd   vdd  0    {vdd}
Vpd   pd   0    {vdd}
Vinp  inp  0    0.6
Vinn  inn  0    0.6
Vauxp auxp 0    0.745
Vauxn auxn 0    0.745
Cl    out  0    2p

Xdut  vdd 0 inp inn auxp auxn out ibias pd main_amp

.control
set num_threads=1
op
let ipd_na = -i(vdd)*1e9
let out_v  = v(out)
print ipd_na out_v
.endc
.end
