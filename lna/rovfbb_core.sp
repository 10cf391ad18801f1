* rovfbb_core: the drawn core, the four leaves and Cout

.subckt rovfbb_core RFIN S1 D1 S2 D2 RFOUT VDD VDD18 VSS IREF B2 B1 B0 LOOP PD VB

* RF DEVICES
xcs RFIN D1 S1 VB VDD VSS rovfbb_cs
xcg D1 S2 G2 D2 VB VDD VSS rovfbb_cg

* BIAS
xmirror IREF RFIN G2 VSS LOOP PD rovfbb_mirror
xladder VDD18 VSS B2 B1 B0 VB LOOP PD rovfbb_ladder

* OUTPUT MATCH
* Bottom plate on RFOUT, where the 50 ohm port swamps its substrate capacitance.
xcout D2 RFOUT sky130_fd_pr__cap_mim_m3_1 W=13.75 L=13.75   $ 0.41 pF with its drawn plate edges, which centres the output match
.ends rovfbb_core
