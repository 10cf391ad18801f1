* rovfbb_lna: DC-split cascode LNA with forward body bias

.subckt rovfbb_lna RFIN RFOUT VDD VDD18 VSS IREF B2 B1 B0 LOOP PD ISENSE
xcore RFIN_CORE S1_CORE D1_CORE S2_CORE D2_CORE RFOUT_CORE VDD VDD18 VSS IREF B2 B1 B0 LOOP PD VB rovfbb_core

* BODY-BIAS LOOP
* The replica takes its gate from the mirror's filtered node (IREF) and its
* reference from D1 at L5, and drives VB only while LOOP is high.
xsense IREF D1 X VB VDD18 VSS LOOP PD ISENSE rovfbb_sense

* SPLIT NETWORK AND MATCH
* Values chosen on the extracted core. 7 nH keeps every coil's self-resonance above 2 f0.
xls S1 VSS rovfbb_coil l=2.13n          $ gm1 Ls over Cgs plus Cex gives the 50 ohm input
xl5 VDD D1 rovfbb_coil l=7n             $ resonates D1 with C4 and M1's drain
xl4 S2 VSS rovfbb_coil l=7n             $ flat region of the interstage with C4 of 2 pF
xlload VDD D2 rovfbb_coil l=7n          $ with Cout, an L-match that lifts 50 ohm at M2's drain

* ROUTE RESISTANCE
* The extraction is capacitance only. Each RF pin of the core gets the
* resistance of its route from the device's port to the pin, from the drawing
* (ohm per square: metal 3 and 4 0.047, metal 5 0.029; per cut: via3 3.41, via4 0.38).
Rrfin RFIN RFIN_CORE 0.2      $ metal 4, 9.9 um at 2.2 um
Rs1 S1 S1_CORE 0.1            $ metal 3, 5.8 um at 2.5 um
Rd1 D1 D1_CORE 0.2            $ metal 4, 9.3 um at 2.4 um
Rs2 S2 S2_CORE 0.5            $ via3 3.41/64 + via4 0.38/4, metal 5 55.9 um at 4.4 um
Rd2 D2 D2_CORE 0.3            $ metal 5, 45.8 um at 4.4 um below the branch to Cout
Rrfout RFOUT RFOUT_CORE 0.3   $ metal 3, 30.4 um at 6 um, and Cout's bottom plate

* WIRE ESTIMATES
* Routes from the core's pins to the coils and pads, which are not drawn.
Cwrfin RFIN VSS 20f
Cwrfout RFOUT VSS 20f
Cws1 S1 VSS 15f
Cwd1 D1 VSS 15f
Cws2 S2 VSS 15f
Cwd2 D2 VSS 15f
.ends rovfbb_lna

* DEVICE RESISTANCE
* The kit's nfet cards have no gate resistance (rgatemod 0), and the extraction
* none at all. The testbenches put these in series with the terminals of every
* finger of M1 and M2, and of the top plates of C4 and Cout, in the extracted
* netlist (rovfbb/resistance.py). Poly 48.2 ohm per square, licon 152 and mcon
* 9.3 ohm a cut, metal 1 and 2 0.125 ohm per square, via 4.5 ohm a cut. A finger
* fed at both ends adds R W / (12 L), a strap fed along its length R / 3.
.param rgate_m1=4.5     $ 32 fingers 66.9/32 = 2.09, licon 152/176 = 0.86, poly necks 0.68, mcon 9.3/168, metal 1 bars 0.39, via1 to via3 stack 0.38
.param rdrain_m1=0.6    $ 16 columns (mcon 9.3/7 + via 4.5/3)/16 = 0.18, metal 2 and 3 strap 0.16, via2 3.41/76, metal 3 to the port 0.08, via3 3.41/25 = 0.14
.param rsource_m1=0.7   $ 16 columns 0.18, metal 2 and 3 strap 0.18, via2 3.41/76, metal 3 5.3 um at 0.95 um to Cex = 0.26, Cex's bottom plate 0.05
.param rgate_m2=5.3     $ 24 fingers 66.9/24 = 2.79, licon 152/132 = 1.15, poly between cuts and channel 1.07, metal and cuts to Cg2 0.30
.param rdrain_m2=1.0    $ 12 columns 0.24, metal 2 strap 11.8 um at 1.02 um fed along it 0.48, via2 3.41/49, via3 3.41/36, via4 0.38/4
.param rsource_m2=0.5   $ 12 columns 0.24, metal 2 and 3 strap 0.14, via2 3.41/58, metal 3 riser 0.05
.param rtop_c4=0.85     $ metal 4 pad 3.7 um at 3.4 um = 0.05, via4 0.38/4 twice, metal 5 57.2 um at 4.4 um = 0.38, pad, strip and top plates 0.2
.param rtop_cout=0.3    $ metal 5 12.2 um at 4.4 um = 0.08, via4 0.38/4, pad and top plate 0.1
