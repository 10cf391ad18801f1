* rovfbb_diff_core: two half circuits on one mirror, one ladder and one sensor

.subckt rovfbb_diff_core RFINP RFINN S1P S1N D1P D1N S2P S2N D2P D2N RFOUTP RFOUTN VDD VDD18 VSS IREF ISENSE B2 B1 B0 LOOP PD

* RF DEVICES
xcs RFINP RFINN D1P D1N S1P S1N VB VDD VSS rovfbb_cs2
xcg D1P D1N S2P S2N G2 D2P D2N VB VDD VSS rovfbb_cg2

* BIAS
xmirror IREF RFINP RFINN G2 VSS LOOP PD rovfbb_mirror2
xladder VDD18 VSS B2 B1 B0 VB LOOP PD rovfbb_ladder

* BODY-BIAS LOOP
* The sensor's reference is the mean of the two drains, where the signal cancels.
xavgp D1P D1AVG VSS sky130_fd_pr__res_high_po W=0.35 L=60    $ 57 kOhm, the choke segment, far above L5's Q-limited 107 ohm
xavgn D1N D1AVG VSS sky130_fd_pr__res_high_po W=0.35 L=60
xsense IREF D1AVG X VB VDD18 VSS LOOP PD ISENSE rovfbb_sense

* OUTPUT MATCH
* Bottom plate on the output, where the 50 ohm port swamps its substrate capacitance.
xcoutp D2P RFOUTP sky130_fd_pr__cap_mim_m3_1 W=17 L=17    $ 0.59 pF, with CdP and the half of Lload, tuned at tt, code 2
xcoutn D2N RFOUTN sky130_fd_pr__cap_mim_m3_1 W=17 L=17

* WIRE LOADS
* From the single-ended core's extraction until the pair is drawn: VB spans
* both wells, so it takes twice that core's 313 fF; each output its 35 fF.
Cwvb VB VSS 626f
Cwrfoutp RFOUTP VSS 35f
Cwrfoutn RFOUTN VSS 35f
.ends rovfbb_diff_core
