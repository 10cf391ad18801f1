* rovfbb_coil: lumped on-chip coil, Q 10 at 2.44 GHz, no self-resonance

.subckt rovfbb_coil A B l=1n
L1 A M {l}
R1 M B {2*3.14159265*2.44e9*l/10}
.ends rovfbb_coil
