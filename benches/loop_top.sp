* rovfbb loop top: VB with the loop driven to its top stop by a raised ISENSE
.include $ROOT/lna/rovfbb_coil.sp
.include $ROOT/lna/rovfbb_lna.sp
.include $ROOT/benches/rovfbb_tb.sp
.include $ROOT/benches/rovfbb_code.sp
.include $ROOT/rovfbb/trim_code.sp
.param loop=1 isense_scale=3

Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
op
let vb_top_v = v(xdut.vb)
let amp_out_top_v = v(xdut.xsense.out)
print vb_top_v amp_out_top_v
.endc
.end
