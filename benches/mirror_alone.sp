* rovfbb_mirror alone: gate bias from the PTAT reference, with the RF gates' loads
Xdut iref vg1 vg2 0 loop pd rovfbb_mirror

* SUPPLY AND REFERENCE
* As in rovfbb_tb.sp: 0.10 mA at 27 C, proportional to absolute temperature,
* from the 1.8 V rail.
Vdd18 vdd18 0 {vdd18}
Bref vdd18 iref I={0.10m*(temper+273.15)/300.15}*v(refon)
Vrefon refon 0 1
Ihold vdd18 iref dc 0

* MODES
* LOOP and PD are 1.8 V logic from the chip's rail, both low in code mode.
Bloop loop 0 V=v(vdd18)*v(loopon)
Vloopon loopon 0 0
Bpd pd 0 V=v(vdd18)*v(pdon)
Vpdon pdon 0 0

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

* CODE MODE
op
let vg1_v = v(vg1)
let vg2_v = v(vg2)
let iref_ua = 1e6 * @bref[i]
print vg1_v vg2_v iref_ua
* RF from the source at VG1 that the mirror passes on to the cascode gate.
ac lin 1 2.44g 2.44g
let g1_to_g2_db = db(mag(v(vg2) / v(vg1)))
print g1_to_g2_db

* LOOP MODE
alter vloopon dc=1
op
let vg1_loop_v = v(vg1)
let vg1_drop_mv = 1e3 * (op1.vg1_v - vg1_loop_v)
let switch_drop_mv = 1e3 * (v(iref) - v(xdut.nl))
print vg1_loop_v vg1_drop_mv switch_drop_mv
alter vloopon dc=0

* STANDBY
* The chip removes the reference in standby. Mpd must also hold the gate
* node with 0.12 mA still flowing, more than the reference gives at 70 C.
alter vpdon dc=1
alter vrefon dc=0
op
let vg1_standby_mv = 1e3 * v(vg1)
print vg1_standby_mv
alter ihold dc=0.12m
op
let gate_hold_mv = 1e3 * v(iref)
print gate_hold_mv
.endc
.end
