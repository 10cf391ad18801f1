* rovfbb bias: RF device currents, M1's gm over ID and its inversion level at code 0
.include $ROOT/lna/rovfbb_coil.sp
.include $ROOT/lna/rovfbb_lna.sp
.include $ROOT/benches/rovfbb_tb.sp
.include $ROOT/benches/rovfbb_code.sp
.include $ROOT/rovfbb/trim_code.sp
.param code0_only=0

Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50
Btemp kelvin 0 V={temper + 273.15}
Rtemp kelvin 0 1meg
Inudge 0 rfin dc 0

* M1's gm comes from a nudge of its gate, 100 nA through the 57 kOhm choke and
* about 6 mV either way, with the drain current read across L5's series
* resistor. Device probes do not survive extraction, so none is used.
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
let m1_over_iref = i_cs_ma / (1000 * @bref[i])
let ut = 8.617333e-5 * v(kelvin)
set ut = "$&ut"
print i_cs_ma i_cg_ma m1_over_iref
ac lin 3 2.43g 2.45g
let gain = mag(v(rfin) - v(xdut.s1)) / mag(2 * v(port1))
meas ac q_in find gain at=2.44g

* gm over ID at the typical code, then at code 0
alter inudge dc = 100n
op
let id_up = (v(xdut.xl5.m) - v(xdut.d1)) / @r.xdut.xl5.r1[resistance]
let vgs_up = v(rfin) - v(xdut.s1)
set id_up = "$&id_up"
set vgs_up = "$&vgs_up"
alter inudge dc = -100n
op
let id_down = (v(xdut.xl5.m) - v(xdut.d1)) / @r.xdut.xl5.r1[resistance]
let vgs_down = v(rfin) - v(xdut.s1)
let gm1_ms = 1000 * ($id_up - id_down) / ($vgs_up - vgs_down)
let gm_id = 2 * ($id_up - id_down) / ($vgs_up - vgs_down) / ($id_up + id_down)
print gm1_ms gm_id
alterparam code2=0
alterparam code1=0
alterparam code0=0
reset
alter inudge dc = 100n
op
let id_up = (v(xdut.xl5.m) - v(xdut.d1)) / @r.xdut.xl5.r1[resistance]
let vgs_up = v(rfin) - v(xdut.s1)
set id_up = "$&id_up"
set vgs_up = "$&vgs_up"
alter inudge dc = -100n
op
let id_down = (v(xdut.xl5.m) - v(xdut.d1)) / @r.xdut.xl5.r1[resistance]
let vgs_down = v(rfin) - v(xdut.s1)
let gm_id0 = 2 * ($id_up - id_down) / ($vgs_up - vgs_down) / ($id_up + id_down)
let x = 2 / (gm_id0 * 1.5 * $ut)
let ic0 = ((x - 1)^2 - 1) / 4
print gm_id0 ic0
.endc
.end
