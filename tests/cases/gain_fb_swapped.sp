* gain_fb.sp with its ports swapped: port 1 at b, port 2 at a.
Vp1 b 0 dc 0 ac 1 portnum 1 z0 50
Vp2 a 0 dc 0 ac 1 portnum 2 z0 50
Ra a 0 50
Rb b 0 50
Rf a b 250
G1 b 0 a 0 -0.2
.end
