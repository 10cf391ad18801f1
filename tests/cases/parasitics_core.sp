* extraction of a small core and its two leaves, capacitors only
.subckt rovfbb_core RFIN S1 D1 S2 D2 RFOUT VDD VDD18 VSS IREF B2 B1 B0
C1 RFIN VSS 12f
C2 D1 VSS 30f
C3 D1 S2 2.1p
C4 D2 RFOUT 25f
C5 D2 VSS 4e-15
C6 D1 xcs_n1 1f
X1 D2 RFOUT sky130_fd_pr__cap_mim_m3_1 l=15 w=15
.ends
.subckt rovfbb_cs G D S B NW VSS
C1 G VSS 5f
C2 D VSS 8f
C3 D n1 1f
.ends
.subckt rovfbb_cg D1 S2 G D B NW VSS
C1 D1 VSS 10f
C2 D1 S2
+ 2p
C3 D VSS 1.5f
.ends
