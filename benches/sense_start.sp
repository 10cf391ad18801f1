* rovfbb_sense: start-up from VB at 0 V and at its top stop, in both rail orders
.include $ROOT/benches/sense_tb.sp
.param vb_start=0
xdut vg d1 x vb vdd18_dut 0 loop pd isense rovfbb_sense

* VB LOAD
* As in sense.sp.
XCb1 vb 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCb2 vb 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCb3 vb 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCb4 vb 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
Cwells vb 0 0.6p

* Only VB has an initial condition; the transient's operating point finds the
* rest with both rails at 0 V. LOOP is high from the start, as it follows VDD18.
.ic v(vb)={vb_start}

* The settled VB comes from the loop's operating point and the top stop from
* the overdriven one, as in sense.sp. Runs a have VDD18 rising 1 us before VDD,
* runs b VDD before VDD18, each from VB at 0 V and at the top stop. Each run is
* judged at 5 us.
.control
set num_threads=1
op
let vb = v(vb)
set vb_settled = "$&vb"
alter vlower dc = 0.32
op
let vb = v(vb)
set vb_top = "$&vb"
alter vlower dc = 0.02

alterparam t_vdd=1u
alterparam t_vdd18=0
alterparam vb_start=0
reset
tran 2n 5u
let vb_peak_a0_v = vecmax(v(vb))
let x_err_a0_mv = 1000 * (v(x)[length(time) - 1] - v(xdut.ref)[length(time) - 1])
let vb_dev_a0_pct = 100 * (v(vb)[length(time) - 1] / $vb_settled - 1)
print vb_peak_a0_v x_err_a0_mv vb_dev_a0_pct
set peak_a0 = "$&vb_peak_a0_v"
set err_a0 = "$&x_err_a0_mv"
set dev_a0 = "$&vb_dev_a0_pct"

alterparam vb_start=$vb_top
reset
tran 2n 5u
let vb_peak_atop_v = vecmax(v(vb))
let x_err_atop_mv = 1000 * (v(x)[length(time) - 1] - v(xdut.ref)[length(time) - 1])
let vb_dev_atop_pct = 100 * (v(vb)[length(time) - 1] / $vb_settled - 1)
print vb_peak_atop_v x_err_atop_mv vb_dev_atop_pct
set peak_atop = "$&vb_peak_atop_v"
set err_atop = "$&x_err_atop_mv"
set dev_atop = "$&vb_dev_atop_pct"

alterparam t_vdd=0
alterparam t_vdd18=1u
alterparam vb_start=0
reset
tran 2n 5u
let vb_peak_b0_v = vecmax(v(vb))
let x_err_b0_mv = 1000 * (v(x)[length(time) - 1] - v(xdut.ref)[length(time) - 1])
let vb_dev_b0_pct = 100 * (v(vb)[length(time) - 1] / $vb_settled - 1)
print vb_peak_b0_v x_err_b0_mv vb_dev_b0_pct
set peak_b0 = "$&vb_peak_b0_v"
set err_b0 = "$&x_err_b0_mv"
set dev_b0 = "$&vb_dev_b0_pct"

alterparam vb_start=$vb_top
reset
tran 2n 5u
let vb_peak_btop_v = vecmax(v(vb))
let x_err_btop_mv = 1000 * (v(x)[length(time) - 1] - v(xdut.ref)[length(time) - 1])
let vb_dev_btop_pct = 100 * (v(vb)[length(time) - 1] / $vb_settled - 1)
print vb_peak_btop_v x_err_btop_mv vb_dev_btop_pct
set peak_btop = "$&vb_peak_btop_v"
set err_btop = "$&x_err_btop_mv"
set dev_btop = "$&vb_dev_btop_pct"

* WORST OF THE FOUR
let peaks = vector(4)
let errors = vector(4)
let deviations = vector(4)
let peaks[0] = $peak_a0
let peaks[1] = $peak_atop
let peaks[2] = $peak_b0
let peaks[3] = $peak_btop
let errors[0] = $err_a0
let errors[1] = $err_atop
let errors[2] = $err_b0
let errors[3] = $err_btop
let deviations[0] = $dev_a0
let deviations[1] = $dev_atop
let deviations[2] = $dev_b0
let deviations[3] = $dev_btop
let vb_peak_v = vecmax(peaks)
let x_err_mv = vecmax(errors)
if vecmax(errors) < -vecmin(errors)
  let x_err_mv = vecmin(errors)
end
let vb_dev_pct = vecmax(deviations)
if vecmax(deviations) < -vecmin(deviations)
  let vb_dev_pct = vecmin(deviations)
end
let vb_settled_v = $vb_settled
let vb_start_top_v = $vb_top
print vb_peak_v x_err_mv vb_dev_pct vb_settled_v vb_start_top_v
.endc
.end
