* core_stub_primary.spice  linear stand-in, G1 50 uS, G5 10 uS, 10 Mohm

.subckt az_core VDD VSS INP INN AUXP AUXN OUT IBIAS
G1    VSS  OUT   INP  INN  50u
G5    VSS  OUT   AUXP AUXN 10u
R0    OUT  REF   10Meg
VREF  REF  VSS   0.74
VXR   XR   VSS   0.5
VVBN  VBN  VSS   0.8
VTA   TAILA VSS  0.33
VTP   TAILP VSS  0.26
VPR   PR   VSS   1.05
VVBP  VBP  VSS   0.68
RIB   IBIAS VSS  100k
RDD   VDD  VSS   1Meg
.ends az_core
