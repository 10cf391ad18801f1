* rovfbb ladder alone: open-circuit tap voltages for every code, standby and loop mode
.param code2=0 code1=0 code0=0 loop=0 standby=0 rload=1e15

Vdd18 vdd18 0 {vdd18}
.include $ROOT/benches/rovfbb_code.sp
Vloop loop 0 {vdd18*loop}
Vpd pd 0 {vdd18*standby}
Xdut vdd18 0 b2 b1 b0 vb loop pd rovfbb_ladder

* The loop-mode load stands in for the sensor. It is 1 MOhm to 0.2 V in the
* loop-mode run alone and open (1e15 ohm) in every other run.
Rload vb vload {rload}
Vload vload 0 0.2

* Each op makes a new plot, so every tap is kept in a shell variable.
.control
set num_threads=1

* CODE MODE
op
let current = -1e6 * i(vdd18)
set ladder_current = "$&current"
let tap = v(vb)
set tap0 = "$&tap"
alterparam code0=1
reset
op
let tap = v(vb)
set tap1 = "$&tap"
alterparam code1=1
alterparam code0=0
reset
op
let tap = v(vb)
set tap2 = "$&tap"
alterparam code0=1
reset
op
let tap = v(vb)
set tap3 = "$&tap"
alterparam code2=1
alterparam code1=0
alterparam code0=0
reset
op
let tap = v(vb)
set tap4 = "$&tap"
alterparam code0=1
reset
op
let tap = v(vb)
set tap5 = "$&tap"
alterparam code1=1
alterparam code0=0
reset
op
let tap = v(vb)
set tap6 = "$&tap"
alterparam code0=1
reset
op
let tap = v(vb)
set tap7 = "$&tap"

* STANDBY
alterparam standby=1
reset
op
let current = -1e9 * i(vdd18)
set standby7 = "$&current"
alterparam code2=0
alterparam code1=0
alterparam code0=0
reset
op
let current = -1e9 * i(vdd18)
set standby0 = "$&current"

* LOOP MODE
alterparam standby=0
alterparam loop=1
alterparam rload=1e6
alterparam code2=1
alterparam code1=1
alterparam code0=1
reset
op
let tap = v(vb)
set loop7 = "$&tap"

let i_ladder_ua = $ladder_current
let vb0_v = $tap0
let vb1_v = $tap1
let vb2_v = $tap2
let vb3_v = $tap3
let vb4_v = $tap4
let vb5_v = $tap5
let vb6_v = $tap6
let vb7_v = $tap7
* The standby figure is the larger of codes 0 and 7.
let i_standby_na = $standby0
if $standby7 > $standby0
  let i_standby_na = $standby7
end
let vb_loop_v = $loop7
print i_ladder_ua
print vb0_v vb1_v vb2_v vb3_v vb4_v vb5_v vb6_v vb7_v
print i_standby_na vb_loop_v
.endc
.end
