* L network: 50 ohm in series from port 1 to port 2, 50 ohm shunt at port 2.
* Normalised ABCD = [[1, 1], [0, 1]] [[1, 0], [1, 1]] = [[2, 1], [1, 1]],
* so S11 = 1/5, S22 = -1/5, S21 = S12 = 2/5.
Vp1 a 0 dc 0 ac 1 portnum 1 z0 50
Vp2 b 0 dc 0 ac 1 portnum 2 z0 50
Rser a b 50
Rsh b 0 50
.end
