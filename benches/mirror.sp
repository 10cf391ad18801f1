* rovfbb mirror: gate bias from the PTAT reference at the corner temperature
.include $ROOT/lna/rovfbb_coil.sp
.include $ROOT/lna/rovfbb_lna.sp
.include $ROOT/benches/rovfbb_tb.sp
.include $ROOT/benches/rovfbb_code.sp
.include $ROOT/rovfbb/trim_code.sp

Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
op
let vg_v = v(iref)
let vg1_v = v(rfin)
let vg2_v = v(xdut.xcore.g2)
let iref_ua = 1e6 * @bref[i]
print vg_v vg1_v vg2_v iref_ua
.endc
.end
