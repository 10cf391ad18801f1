* Ideal gain block with resistive feedback, port 1 at a, port 2 at b.
* Shunt 50 ohm at a and b, feedback Rf = 250 between them, and a VCCS
* putting gm * v(a) into b with gm = 0.2 S (G1 with gain -0.2 from b to 0).
* Normalised to 50 ohm: g = 50/Rf = 0.2, G = 50 * (-0.2) = -10, and
* S11 = S22 = 4/7, S21 = 51/7, S12 = 1/7 (worked out in test_meas_rf.py).
Vp1 a 0 dc 0 ac 1 portnum 1 z0 50
Vp2 b 0 dc 0 ac 1 portnum 2 z0 50
Ra a 0 50
Rb b 0 50
Rf a b 250
G1 b 0 a 0 -0.2
.end
