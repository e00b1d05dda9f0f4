* box_stub_no_reference.spice  linear az_core without vrefa_ref

.subckt az_core VDD VSS INP INN AUXP AUXN OUT IBIAS
G1    VSS  OUT   INP  INN  50u
G5    VSS  OUT   AUXP AUXN 10u
R0    OUT  REF   10Meg
VREF  REF  VSS   0.74
RIB   IBIAS VSS  100k
RDD   VDD  VSS   1Meg
.ends az_core

