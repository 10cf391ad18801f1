* rovfbb bias: RF device currents and M1 small-signal parameters
.include $ROOT/lna/rovfbb_coil.sp
.include $ROOT/lna/rovfbb_lna.sp
.include $ROOT/benches/rovfbb_tb.sp
.include $ROOT/benches/rovfbb_code.sp
.param code2=0 code1=1 code0=0

Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50
Btemp kelvin 0 V={temper + 273.15}
Rtemp kelvin 0 1meg

* Q_in is the gate-source voltage over the source EMF, which is twice the
* matched port voltage.
* IC follows from gm/ID by the EKV relation gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)),
* with n = 1.5 from the kit model's subthreshold slope of M1 at 27 C (25.8 per volt),
* and UT at the circuit temperature, read from a B source because control lines
* cannot see it.
.control
set num_threads=1
op
let i_cs_ma = 1000 * (v(xdut.xl5.m) - v(xdut.d1)) / @r.xdut.xl5.r1[resistance]
let i_cg_ma = 1000 * (v(xdut.xlload.m) - v(xdut.d2)) / @r.xdut.xlload.r1[resistance]
let gm1_ms = 1000 * @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let cgs1_ff = -1e15 * @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]
let cgd1_ff = 1e15 * @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[cgd]
let cgg1_ff = 1e15 * @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let ft1_ghz = @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] / (2 * 3.14159265e9)
let gm_id = @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
print i_cs_ma i_cg_ma gm1_ms cgs1_ff cgd1_ff cgg1_ff ft1_ghz gm_id
ac lin 3 2.43g 2.45g
let gain = mag(v(rfin) - v(xdut.s1)) / mag(2 * v(port1))
meas ac q_in find gain at=2.44g
alterparam code1=0
reset
op
let gm_id0 = @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let x = 2 / (gm_id0 * 1.5 * 8.617333e-5 * v(kelvin))
let ic0 = ((x - 1)^2 - 1) / 4
print gm_id0 ic0
.endc
.end
