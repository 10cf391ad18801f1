* 6.02 dB matched T pad: plain source, plain 50 ohm source resistor,
* output terminated in a noiseless 50 ohm load.
Vs src 0 dc 0 ac 1
Rs src in 50
R1 in mid 16.66666667
R2 mid out 16.66666667
R3 mid 0 66.66666667
Rl out 0 50 noisy=0
.end
