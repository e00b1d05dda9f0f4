* nulling_stub.spice  stand-in of ctaz_amp with a known output error

* The error is -300 uV to 191 us and -150 uV to 220 us, so the mean of its
* magnitude over the period 181 us to 201 us is 225 uV. It is +100 uV to
* 261 us and +300 uV to 281 us, so its mean over the last two periods is
* +200 uV. The supply draws 10 uA and 30 uA over the same two periods.
.subckt ctaz_amp VDD VSS INP INN OUT CLK PD IBIAS
VERR  ERR   VSS   pwl(0 1m 100u 1m 100.01u -300u 191u -300u 191.01u -150u
+                     220u -150u 220.01u 100u 261u 100u 261.01u 300u)
BOUT  OUT   VSS   v = v(INP) + v(ERR)
IDD   VDD   VSS   pwl(0 10u 261u 10u 261.01u 30u)
RIB   IBIAS VSS   100k
VRST  RST   VSS   pwl(0 1.2 40u 1.2 40.01u 0)
VNH   NH    VSS   0.701
VNR   NR    VSS   0.712
VMH   MH    VSS   0.723
VMR   MR    VSS   0.734
VREF  VREFA VSS   0.745
.ends ctaz_amp
