* rovfbb_sense: loop-mode operating point, stops, code mode and standby
.include $ROOT/benches/sense_tb.sp
xdut vg d1 x vb vdd18_dut 0 loop pd isense rovfbb_sense

* VB LOAD
* The ladder's four 25 um MIM units, and 0.6 pF for the rest: 0.31 pF of VB
* wiring in the core's extraction (signoff extract of rovfbb_core), 0.14 pF of
* M1 and M2 junctions at VB 0.15 V (ac run of the extracted rovfbb_cs and
* rovfbb_cg at tt), 0.14 pF of p-well to deep n-well junction from the drawn
* wells of M1 and M2 and an estimate for Ms, and Ms itself.
XCb1 vb 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCb2 vb 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCb3 vb 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCb4 vb 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
Cwells vb 0 0.6p

* Each op makes a new plot, so figures are kept in shell variables. The stops
* come from the 20 mV source moved 0.3 V either way, which overdrives the
* amplifier through Ms without forcing any node of the sensor.
.control
set num_threads=1

* LOOP MODE
op
let vb_v = v(vb)
let amp_out_v = v(xdut.out)
let x_v = v(x)
let ref_v = v(xdut.ref)
let x_err_mv = 1000 * (v(x) - v(xdut.ref))
let i_ms_ua = 1e6 * (@m.xdut.xms1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xms2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xms3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xms4.msky130_fd_pr__nfet_01v8_lvt[id])
let isense_ua = 1e6 * i(visense)
let i_loop_ua = 1e6 * i(vsense18)
let i_tail_ua = 1e6 * @m.xdut.xmt.msky130_fd_pr__pfet_01v8[id]
print vb_v amp_out_v x_v ref_v x_err_mv i_ms_ua isense_ua i_loop_ua i_tail_ua
set vb_loop = "$&vb_v"

* STOPS
alter vlower dc = 0.32
op
let top = v(vb)
let out = v(xdut.out)
set vb_top = "$&top"
set out_top = "$&out"
alter vlower dc = -0.28
op
let bottom = v(vb)
let out = v(xdut.out)
set vb_bottom = "$&bottom"
set out_bottom = "$&out"
alter vlower dc = 0.02
let vb_top_v = $vb_top
let vb_bottom_v = $vb_bottom
let amp_out_top_v = $out_top
let amp_out_bottom_v = $out_bottom
let vb_margin_top_mv = 1000 * ($vb_top - $vb_loop)
let vb_margin_bottom_mv = 1000 * ($vb_loop - $vb_bottom)
print vb_top_v vb_bottom_v amp_out_top_v amp_out_bottom_v vb_margin_top_mv vb_margin_bottom_mv

* CODE MODE
alterparam loop_level=0
reset
op
let i_code_ua = 1e6 * i(vsense18)
let isense_code_ua = 1e6 * i(visense)
let x_code_v = v(x)
print i_code_ua isense_code_ua x_code_v

* STANDBY
alterparam loop_level=1
alterparam pd_level=1
alterparam isense27=0
reset
op
let i_standby_ua = 1e6 * i(vsense18)
let vb_standby_v = v(vb)
let x_standby_v = v(x)
print i_standby_ua vb_standby_v x_standby_v
.endc
.end
