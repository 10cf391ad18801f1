* rovfbb settle: gate-bias settling after the references switch on, against the input DC block
.include $ROOT/lna/rovfbb_coil.sp
.include $ROOT/lna/rovfbb_lna.sp
.include $ROOT/benches/rovfbb_tb.sp
.include $ROOT/benches/rovfbb_code.sp
.include $ROOT/rovfbb/trim_code.sp

Rp1 port1 0 50
Rp2 port2 0 50

* Every capacitor starts empty, as it is with the gate node held at VSS, and
* M1's current is read across L5's series resistor. The settling time is the
* last sample more than 2 % from the final current.
.control
set num_threads=1
foreach cdc 10p 11p 12p
  alter cdc = $cdc
  tran 20n 24u uic
  let i_m1 = (v(xdut.xl5.m) - v(xdut.d1)) / @r.xdut.xl5.r1[resistance]
  let i_final = i_m1[length(i_m1) - 1]
  let outside = abs(i_m1 / i_final - 1) gt 0.02
  let t_settle = 1e6 * vecmax(time * outside)
  let i_final_ma = 1000 * i_final
  set t_$cdc = "$&t_settle"
  set i_$cdc = "$&i_final_ma"
end
echo "t_settle_us = $t_10p"
echo "t_settle_11p_us = $t_11p"
echo "t_settle_12p_us = $t_12p"
echo "i_m1_ma = $i_10p"
.endc
.end
