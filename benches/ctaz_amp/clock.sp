* ctaz_clock bench
* ---------------------------------------------------------------------------
* clock.sp  ctaz_clock phases, reset release and supply current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Levels
* ---------------------------------------------------------------------------
.param fclk=50k cload=50f
.param tclk={1/fclk} tstop={4.5/fclk}

* ---------------------------------------------------------------------------
* Sources and load
* ---------------------------------------------------------------------------
* PD falls at 1 us and the first CLK rising edge follows at a quarter
* period, so the count starts from a defined state.
Vdd   vdd  0    {vdd}
Vclk  clk  0    pulse(0 {vdd} {0.25*tclk} 2n 2n {0.5*tclk-2n} {tclk})
Vpd   pd   0    pwl(0 {vdd} 1u {vdd} 1.002u 0)
Cp1   p1   0    {cload}
Cp1b  p1b  0    {cload}
Cp2   p2   0    {cload}
Cp2b  p2b  0    {cload}
Crst  rst  0    {cload}
Crstb rstb 0    {cload}

Xdut  vdd 0 clk pd p1 p1b p2 p2b rst rstb ctaz_clock

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
* Gear at a 10 ns maximum step, run from the control block only, because
* a .tran line would run a second time in batch mode.
.options method=gear
.csparam tstop = {tstop}

.control
set num_threads=1
tran 10n $&tstop 0 10n

let half = 0.5*v(vdd)[0]
let tend = time[length(time)-1]

* PD high and CLK low, settled from the operating point
meas tran ipd_a avg i(vdd) from=0.5u to=0.95u
let ipd_na = -ipd_a*1e9
print ipd_na
meas tran period_s trig v(clk) val=$&half rise=2 targ v(clk) val=$&half rise=3
let tlast = tend - period_s

* reset release and the edges counted before it
meas tran pd_fall when v(pd)=$&half fall=1
meas tran rst_fall when v(rst)=$&half fall=1
let rst_release_us = rst_fall*1e6
let rises = floor(tend/period_s + 0.75)
let edges = 0
let k = 1
while k le rises
  meas tran tedge when v(clk)=$&half rise=$&k
  if tedge gt pd_fall
    if tedge lt rst_fall
      let edges = edges + 1
    end
  end
  let k = k + 1
end
let edges_to_release = edges
print rst_release_us edges_to_release

* first phase after release; both phases are held low until RST falls,
* and P1 may cross VDD/2 before RST does
meas tran p1_first when v(p1)=$&half rise=1 td=$&pd_fall
meas tran p2_first when v(p2)=$&half rise=1 td=$&pd_fall
let first_phase = 1 + (p2_first lt p1_first)
print first_phase

* dead times in the last period
meas tran p2_fall when v(p2)=$&half fall=1 td=$&tlast
meas tran p1_rise when v(p1)=$&half rise=1 td=$&p2_fall
meas tran p1_fall when v(p1)=$&half fall=1 td=$&tlast
meas tran p2_rise when v(p2)=$&half rise=1 td=$&p1_fall
let dead_rise_ns = (p1_rise - p2_fall)*1e9
let dead_fall_ns = (p2_rise - p1_fall)*1e9
print dead_rise_ns dead_fall_ns

* complements behind their phases at the rising edge
meas tran p1b_fall when v(p1b)=$&half fall=1 td=$&p2_fall
meas tran p2b_fall when v(p2b)=$&half fall=1 td=$&p1_fall
let skew_p1_ns = (p1b_fall - p1_rise)*1e9
let skew_p2_ns = (p2b_fall - p2_rise)*1e9
print skew_p1_ns skew_p2_ns

* overlap after PD falls, and supply over the last two periods
let both = (v(p1) gt half) * (v(p2) gt half)
meas tran overlap_s integ both from=$&pd_fall to=$&tend
let overlap_ns = overlap_s*1e9
let tavg = tend - 2*period_s
meas tran idd_a avg i(vdd) from=$&tavg to=$&tend
let idd_ua = -idd_a*1e6
print overlap_ns idd_ua
.endc
.end
