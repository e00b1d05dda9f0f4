* ctaz_amp power-down bench
* ---------------------------------------------------------------------------
* pd.sp  ctaz_amp supply current with power-down asserted
* ---------------------------------------------------------------------------

* IBIAS is left open and CLK low, as the chip's bias reference and clock
* are gated with PD.
Vdd   vdd   0     {vdd}
Vpd   pd    0     {vdd}
Vclk  clk   0     0
Vinp  inp   0     0.6
Vinn  inn   0     0.6
Cl    out   0     2p

Xdut  vdd 0 inp inn out clk pd ibias ctaz_amp

.control
set num_threads=1
op
let ipd_na  = -i(vdd)*1e9
let out_v   = v(out)
let vrefa_v = v(xdut.vrefa)
let rst_v   = v(xdut.rst)
print ipd_na out_v vrefa_v rst_v
.endc
.end
