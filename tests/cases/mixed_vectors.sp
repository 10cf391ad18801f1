* the pad, written as real and complex vectors in both wrdata layouts
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 OUT 0 dc 0 ac 1 portnum 2 z0 50
R1 in mid 16.66666667
R2 mid OUT 16.66666667
R3 mid 0 66.66666667
.control
set num_threads=1
sp dec 4 1e9 1e10
let mag21 = mag(S_2_1)
set wr_vecnames
wrdata multi.txt mag21 S_2_1 v(OUT)
set wr_singlescale
wrdata single.txt mag21 S_2_1 v(OUT)
unset wr_vecnames
wrdata nohead.txt mag21 S_2_1
.endc
.end
