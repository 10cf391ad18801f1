* rovfbb_cg alone: transfer through C4 into the source of M2 at 2.44 GHz
Xdut d1 s2 g d b nw 0 rovfbb_cg

* D1 is driven from an ideal source, and S2 sees M2's source and L4 only (7 nH, as in the amplifier).
* The gate voltage is the amplifier's at this corner.
Vd1 d1 0 dc {vdd} ac 1
L4 s2 0 7n
Vg g 0 dc {vg2}
Vd d 0 dc {vdd}
Vb b 0 dc 0.037
Vnw nw 0 dc {vdd}

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let c4_transfer_db = db(mag(v(s2) / v(d1)))
let c4_transfer_deg = 180 / pi * cphase(v(s2) / v(d1))
print c4_transfer_db c4_transfer_deg
.endc
.end
