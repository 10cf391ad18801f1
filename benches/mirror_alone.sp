* rovfbb_mirror alone: gate bias from the PTAT reference, with the RF gates' loads
Xdut iref vg1 vg2 0 rovfbb_mirror

* SUPPLY AND REFERENCE
* As in rovfbb_tb.sp: 0.10 mA at 27 C, proportional to absolute temperature,
* from the 1.8 V rail.
Vdd18 vdd18 0 {vdd18}
Bref vdd18 iref I={0.10m*(temper+273.15)/300.15}

* VG1 LOAD: M1'S GATE
* Cgs of M1 with Cex (cs_alone reads 239 fF at tt), the 100 fF pad, and the
* off-chip gate coil (Q 30) with the DC block to the 50 ohm source, as in
* rovfbb_tb.sp. The gate draws no DC current.
Cg1 vg1 0 240f
Cpadin vg1 0 100f
Rlg vg1 lgm {2*3.14159265*2.44e9*13.2n/30}
Lg lgm ng 13.2n
Cdc ng src 10p
Vsrc src1 0 dc 0 ac 1
Rsrc src1 src 50

* VG2 LOAD: M2'S GATE
* Cg2 (three 28.8 um units, 5.03 pF) with the gate of M2 (12 of M1's 16 fingers).
Cg2 vg2 0 5.12p

.control
set num_threads=1
op
let vg1_v = v(vg1)
let vg2_v = v(vg2)
let iref_ua = 1e6 * @bref[i]
print vg1_v vg2_v iref_ua
* RF from the source at VG1 that the mirror passes on to the cascode gate.
ac lin 1 2.44g 2.44g
let g1_to_g2_db = db(mag(v(vg2) / v(vg1)))
print g1_to_g2_db
.endc
.end
