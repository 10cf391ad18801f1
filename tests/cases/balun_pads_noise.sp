* the two pads behind the bench balun, each output in a noiseless 50 ohm
Rp1 inp midp 16.66666667
Rp2 midp outp 16.66666667
Rp3 midp 0 66.66666667
Rn1 inn midn 16.66666667
Rn2 midn outn 16.66666667
Rn3 midn 0 66.66666667
Rlp outp 0 50 noisy=0
Rln outn 0 50 noisy=0
.end
