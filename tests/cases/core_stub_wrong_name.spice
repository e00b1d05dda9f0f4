* core_stub_wrong_name.spice  stand-in under another cell name

.subckt az_core_other VDD VSS INP INN AUXP AUXN OUT IBIAS
R0    OUT  VSS   10Meg
.ends az_core_other
