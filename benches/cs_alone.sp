* rovfbb_cs alone: fT of M1 from the port Y-parameters at the typical bias
Xdut g d s b nw 0 rovfbb_cs

* Every port but the gate is held at AC ground, so the source currents give
* Y11 and Y21 directly. The gate voltage is the amplifier's at this corner.
Vg g 0 dc {vg1} ac 1
Vd d 0 dc {vdd}
Vs s 0 dc 0
Vb b 0 dc 0.037
Vnw nw 0 dc {vdd}

.control
set num_threads=1
ac lin 1 200meg 200meg
let y11 = -i(vg)
let y21 = -i(vd)
let gm_ms = 1e3 * real(y21)
let cin_ff = 1e15 * imag(y11) / (2 * pi * real(frequency))
let ft_ghz = 1e-9 * real(y21) / (2 * pi * 1e-15 * cin_ff)
print gm_ms cin_ff ft_ghz
.endc
.end
