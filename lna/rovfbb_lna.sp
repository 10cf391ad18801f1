* rovfbb_lna: DC-split cascode LNA with forward body bias

.subckt rovfbb_lna RFIN RFOUT VDD VDD18 VSS IREF B2 B1 B0

* RF DEVICES
xcs RFIN D1 S1 VB VDD VSS rovfbb_cs
xcg D1 S2 G2 D2 VB VDD VSS rovfbb_cg

* BIAS
xmirror IREF RFIN G2 VSS rovfbb_mirror
xladder VDD18 VSS B2 B1 B0 VB rovfbb_ladder

* SPLIT NETWORK AND MATCH
* Values chosen on the extracted core. 7 nH keeps every coil's self-resonance above 2 f0.
xls S1 VSS rovfbb_coil l=2.13n          $ gm1 Ls over Cgs plus Cex gives the 50 ohm input
xl5 VDD D1 rovfbb_coil l=7n             $ resonates D1 with C4 and M1's drain
xl4 S2 VSS rovfbb_coil l=7n             $ flat region of the interstage with C4 of 2 pF
xlload VDD D2 rovfbb_coil l=7n          $ with Cout, an L-match that lifts 50 ohm at M2's drain
xcout D2 RFOUT sky130_fd_pr__cap_mim_m3_1 W=15 L=15       $ 0.46 pF series arm of the output match

* TOP-LEVEL WIRE ESTIMATES
* The leaves are extracted. These stand for the undrawn routes between leaves, coils and pads.
Cwrfin RFIN VSS 20f
Cwrfout RFOUT VSS 20f
Cwd1 D1 VSS 15f
Cwd2 D2 VSS 15f
Cwvb VB VSS 20f
.ends rovfbb_lna
