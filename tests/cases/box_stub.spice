* box_stub.spice  linear az_core and a fixed VREFA of 0.70 V

.subckt az_core VDD VSS INP INN AUXP AUXN OUT IBIAS
G1    VSS  OUT   INP  INN  50u
G5    VSS  OUT   AUXP AUXN 10u
R0    OUT  REF   10Meg
VREF  REF  VSS   0.74
RIB   IBIAS VSS  100k
RDD   VDD  VSS   1Meg
.ends az_core

.subckt vrefa_ref VDD VSS INP INN IBIAS VREFA
VR    VREFA VSS  0.70
RIB   IBIAS VSS  100k
RDD   VDD  VSS   1Meg
.ends vrefa_ref
