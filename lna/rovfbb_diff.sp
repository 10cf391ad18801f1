* rovfbb_diff: differential variant for a zero-IF receiver

.subckt rovfbb_diff RFINP RFINN RFOUTP RFOUTN VDD VDD18 VSS IREF ISENSE B2 B1 B0 LOOP PD coupling=0
xcore RFINP_CORE RFINN_CORE S1P_CORE S1N_CORE D1P_CORE D1N_CORE S2P_CORE S2N_CORE D2P_CORE D2N_CORE
+ RFOUTP_CORE RFOUTN_CORE VDD VDD18 VSS IREF ISENSE B2 B1 B0 LOOP PD rovfbb_diff_core

* SPLIT NETWORK AND MATCH
* Ls stays two coils of the single-ended model, joined at VSS, so each resonates
* above 16 GHz. The spirals hold 7.2 nH from end to end, which resonates above
* 2 f0 with their winding capacitance, and each side sees 3.6 nH of each.
xlsp S1P VSS rovfbb_coil l=2.13n
xlsn S1N VSS rovfbb_coil l=2.13n
xl5 D1P D1N VDD rovfbb_coil_ct l=7.2n k={coupling}
xl4 S2P S2N VSS rovfbb_coil_ct l=7.2n k={coupling}
xlload D2P D2N VDD rovfbb_coil_ct l=7.2n k={coupling}

* ROUTE RESISTANCE
* Each side takes the single-ended core's route estimates (lna/rovfbb_lna.sp).
Rrfinp RFINP RFINP_CORE 0.2
Rrfinn RFINN RFINN_CORE 0.2
Rs1p S1P S1P_CORE 0.1
Rs1n S1N S1N_CORE 0.1
Rd1p D1P D1P_CORE 0.2
Rd1n D1N D1N_CORE 0.2
Rs2p S2P S2P_CORE 0.5
Rs2n S2N S2N_CORE 0.5
Rd2p D2P D2P_CORE 0.3
Rd2n D2N D2N_CORE 0.3
Rrfoutp RFOUTP RFOUTP_CORE 0.3
Rrfoutn RFOUTN RFOUTN_CORE 0.3

* WIRE ESTIMATES
Cwrfinp RFINP VSS 20f
Cwrfinn RFINN VSS 20f
Cwrfoutp RFOUTP VSS 20f
Cwrfoutn RFOUTN VSS 20f
Cws1p S1P VSS 15f
Cws1n S1N VSS 15f
Cwd1p D1P VSS 15f
Cwd1n D1N VSS 15f
Cws2p S2P VSS 15f
Cws2n S2N VSS 15f
Cwd2p D2P VSS 15f
Cwd2n D2N VSS 15f
.ends rovfbb_diff
