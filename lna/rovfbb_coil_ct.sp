* rovfbb_coil_ct: centre-tapped spiral, lumped, each half coupled to the other by k

.subckt rovfbb_coil_ct A B CT l=7n k=0
* Each half holds l / (2 (1 + k)), so the inductance from A to B stays l for every
* k and only the common mode, l (1 - k) / (2 (1 + k)) a half, moves with it.
L1 A M1 {l/(2*(1+k))}
R1 M1 CT {2*3.14159265*2.44e9*l/20}    $ Q 10 at 2.44 GHz across the whole spiral
R2 CT M2 {2*3.14159265*2.44e9*l/20}
L2 M2 B {l/(2*(1+k))}
K1 L1 L2 {k}
C1 A B {20f*l/1n}                      $ winding capacitance of the whole spiral
.ends rovfbb_coil_ct
