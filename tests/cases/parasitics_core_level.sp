* leaf instances of the small core
.subckt rovfbb_core RFIN S1 D1 S2 D2 RFOUT VDD VDD18 VSS IREF B2 B1 B0
xcs RFIN D1 S1 VB VDD VSS rovfbb_cs
xcg D1 S2 G2 D2 VB VDD VSS rovfbb_cg
.ends rovfbb_core
