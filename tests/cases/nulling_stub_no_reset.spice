* nulling_stub_no_reset.spice  stand-in of ctaz_amp without a reset net

* Times follow the bench's 20 kHz clock and PD release at 1 us. The error
* is -300 uV to 176 us and -150 uV to 300 us, so the mean of its magnitude
* over the period 151 us to 201 us is 225 uV. It is +100 uV to 351 us and
* +300 uV to 401 us, so its mean over the last two periods is +200 uV. The
* supply draws 10 uA and 30 uA over the same two periods. Phase 2 rises
* 120 ns after phase 1 falls, and phase 1 100 ns after phase 2 falls.
.subckt ctaz_amp VDD VSS INP INN OUT CLK PD IBIAS
VERR  ERR   VSS   pwl(0 1m 90u 1m 90.01u -300u 176u -300u 176.01u -150u
+                     300u -150u 300.01u 100u 351u 100u 351.01u 300u)
BOUT  OUT   VSS   v = v(INP) + v(ERR)
IDD   VDD   VSS   pwl(0 10u 351u 10u 351.01u 30u)
RIB   IBIAS VSS   100k
VRST  RSTX  VSS   pwl(0 1.2 100u 1.2 100.01u 0)
VNH   NH    VSS   0.701
VNR   NR    VSS   0.712
VMH   MH    VSS   0.723
VMR   MR    VSS   0.734
VREF  VREFA VSS   0.745
VP1   P1    VSS   pulse(0 1.2 100.1u 1n 1n 24.899u 50u)
VP2   P2    VSS   pulse(0 1.2 125.12u 1n 1n 24.879u 50u)
.ends ctaz_amp
