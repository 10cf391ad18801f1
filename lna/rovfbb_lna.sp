* rovfbb_lna: DC-split cascode LNA with forward body bias

.subckt rovfbb_lna RFIN RFOUT VDD VDD18 VSS IREF B2 B1 B0
xcore RFIN_CORE S1_CORE D1_CORE S2_CORE D2_CORE RFOUT_CORE VDD VDD18 VSS IREF B2 B1 B0 rovfbb_core

* SPLIT NETWORK AND MATCH
* Values chosen on the extracted core. 7 nH keeps every coil's self-resonance above 2 f0.
xls S1 VSS rovfbb_coil l=2.13n          $ gm1 Ls over Cgs plus Cex gives the 50 ohm input
xl5 VDD D1 rovfbb_coil l=7n             $ resonates D1 with C4 and M1's drain
xl4 S2 VSS rovfbb_coil l=7n             $ flat region of the interstage with C4 of 2 pF
xlload VDD D2 rovfbb_coil l=7n          $ with Cout, an L-match that lifts 50 ohm at M2's drain

* ROUTE RESISTANCE
* The extraction is capacitance only. Each RF pin of the core gets its route
* and cut resistance from the pin to its device, from the drawing.
Rrfin RFIN RFIN_CORE 3.4
Rs1 S1 S1_CORE 0.5
Rd1 D1 D1_CORE 1.0
Rs2 S2 S2_CORE 0.5
Rd2 D2 D2_CORE 1.0
Rrfout RFOUT RFOUT_CORE 0.5

* WIRE ESTIMATES
* Routes from the core's pins to the coils and pads, which are not drawn.
Cwrfin RFIN VSS 20f
Cwrfout RFOUT VSS 20f
Cws1 S1 VSS 15f
Cwd1 D1 VSS 15f
Cws2 S2 VSS 15f
Cwd2 D2 VSS 15f
.ends rovfbb_lna

* GATE RESISTANCE
* The kit's nfet cards have no gate resistance (rgatemod 0). The testbenches
* put these in series with the gates of M1's and M2's fingers in the
* extracted netlist (rovfbb/resistance.py).
.param rgate_m1=24.6
.param rgate_m2=18
