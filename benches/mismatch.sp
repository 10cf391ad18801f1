* rovfbb mismatch: RF device currents over the mirror current at the typical code
.include $ROOT/lna/rovfbb_coil.sp
.include $ROOT/lna/rovfbb_lna.sp
.include $ROOT/benches/rovfbb_tb.sp
.include $ROOT/benches/rovfbb_code.sp
.include $ROOT/rovfbb/trim_code.sp

Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

* The RF currents are read across the series resistors of L5 and Lload, because an
* ammeter may not stand inside the IP. Mr carries all of IREF, the chokes none.
.control
set num_threads=1
op
let i_cs = (v(xdut.xl5.m) - v(xdut.d1)) / @r.xdut.xl5.r1[resistance]
let i_cg = (v(xdut.xlload.m) - v(xdut.d2)) / @r.xdut.xlload.r1[resistance]
let ratio_cs = i_cs / @bref[i]
let ratio_cg = i_cg / @bref[i]
print ratio_cs ratio_cg
.endc
.end
