* rovfbb ladder: tap voltages with the amplifier loading VB
.include $ROOT/lna/rovfbb_coil.sp
.include $ROOT/lna/rovfbb_lna.sp
.include $ROOT/benches/rovfbb_tb.sp
.include $ROOT/benches/rovfbb_code.sp
.include $ROOT/rovfbb/trim_code.sp

Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

* Each op makes a new plot, so the taps are kept in shell variables.
.control
set num_threads=1
op
let current = 1e6 * (-i(vdd18) - @bref[i])
set ladder_current = "$&current"
alterparam code2=0
alterparam code1=0
alterparam code0=0
reset
op
let tap = v(xdut.vb)
set tap0 = "$&tap"
alterparam code2=0
alterparam code1=0
alterparam code0=1
reset
op
let tap = v(xdut.vb)
set tap1 = "$&tap"
alterparam code2=0
alterparam code1=1
alterparam code0=0
reset
op
let tap = v(xdut.vb)
set tap2 = "$&tap"
alterparam code2=0
alterparam code1=1
alterparam code0=1
reset
op
let tap = v(xdut.vb)
set tap3 = "$&tap"
alterparam code2=1
alterparam code1=0
alterparam code0=0
reset
op
let tap = v(xdut.vb)
set tap4 = "$&tap"
alterparam code2=1
alterparam code1=0
alterparam code0=1
reset
op
let tap = v(xdut.vb)
set tap5 = "$&tap"
alterparam code2=1
alterparam code1=1
alterparam code0=0
reset
op
let tap = v(xdut.vb)
set tap6 = "$&tap"
alterparam code2=1
alterparam code1=1
alterparam code0=1
reset
op
let tap = v(xdut.vb)
set tap7 = "$&tap"
let vb0_v = $tap0
let vb1_v = $tap1
let vb2_v = $tap2
let vb3_v = $tap3
let vb4_v = $tap4
let vb5_v = $tap5
let vb6_v = $tap6
let vb7_v = $tap7
let i_ladder_ua = $ladder_current
let vb_monotonic = 1
if vb1_v <= vb0_v
  let vb_monotonic = 0
end
if vb2_v <= vb1_v
  let vb_monotonic = 0
end
if vb3_v <= vb2_v
  let vb_monotonic = 0
end
if vb4_v <= vb3_v
  let vb_monotonic = 0
end
if vb5_v <= vb4_v
  let vb_monotonic = 0
end
if vb6_v <= vb5_v
  let vb_monotonic = 0
end
if vb7_v <= vb6_v
  let vb_monotonic = 0
end
print i_ladder_ua vb_monotonic
print vb0_v vb1_v vb2_v vb3_v vb4_v vb5_v vb6_v vb7_v
.endc
.end
