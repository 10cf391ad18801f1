* rovfbb core alone: S21 of the drawn core in the application circuit at the typical code
.include $ROOT/lna/rovfbb_coil.sp
.include $ROOT/lna/rovfbb_lna.sp
.include $ROOT/benches/rovfbb_tb.sp
.include $ROOT/benches/rovfbb_code.sp
.include $ROOT/rovfbb/trim_code.sp

Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 3 2.43g 2.45g
let s21_db = db(S_2_1[1])
let s11_db = db(S_1_1[1])
print s21_db s11_db
.endc
.end
