* rovfbb mirror: gate bias from the PTAT reference at the corner temperature
.include $ROOT/lna/rovfbb_coil.sp
.include $ROOT/lna/rovfbb_lna.sp
.include $ROOT/benches/rovfbb_tb.sp
.include $ROOT/benches/rovfbb_code.sp
.param code2=0 code1=1 code0=0

Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
op
let vg_v = v(iref)
let vg1_v = v(rfin)
let vg2_v = v(xdut.g2)
let iref_ma = 1000 * @bref[i]
print vg_v vg1_v vg2_v iref_ma
.endc
.end
