* 6.02 dB matched T pad between 50 ohm ports (S21 = 1/2 exactly)
* T pad for 50 ohm, voltage loss K = 2: series 50 (K-1)/(K+1) = 16.667,
* shunt 2 * 50 K / (K^2 - 1) = 66.667.
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in mid 16.66666667
R2 mid out 16.66666667
R3 mid 0 66.66666667
.end
