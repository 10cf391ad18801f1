* rovfbb_diff_tb: the differential variant between inp, inn, outp and outn

* INPUT: DC BLOCK, OFF-CHIP GATE COIL (Q 30) AND PAD, EACH SIDE
Cdcp inp ngp 10p
Lgp ngp lgmp 13.2n
Rlgp lgmp rfinp {2*3.14159265*2.44e9*13.2n/30}
Cpadinp rfinp 0 100f
Cdcn inn ngn 10p
Lgn ngn lgmn 13.2n
Rlgn lgmn rfinn {2*3.14159265*2.44e9*13.2n/30}
Cpadinn rfinn 0 100f

* OUTPUT PADS
Cpadoutp outp 0 100f
Cpadoutn outn 0 100f

.param coupling=0
xdut rfinp rfinn outp outn vdd vdd18 0 iref isense b2 b1 b0 loop pd rovfbb_diff coupling={coupling}
