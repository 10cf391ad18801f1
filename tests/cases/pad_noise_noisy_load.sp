* the pad of pad_noise.sp, but the 50 ohm load makes noise (no noisy=0)
Vs src 0 dc 0 ac 1
Rs src in 50
R1 in mid 16.66666667
R2 mid out 16.66666667
R3 mid 0 66.66666667
Rl out 0 50
.end
