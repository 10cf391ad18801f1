* the two pads with their outputs crossed: P in to N out, N in to P out
Vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
Vp2 inn 0 dc 0 ac 1 portnum 2 z0 50
Vp3 outp 0 dc 0 ac 1 portnum 3 z0 50
Vp4 outn 0 dc 0 ac 1 portnum 4 z0 50
Rp1 inp midp 16.66666667
Rp2 midp outn 16.66666667
Rp3 midp 0 66.66666667
Rn1 inn midn 16.66666667
Rn2 midn outp 16.66666667
Rn3 midn 0 66.66666667
.end
