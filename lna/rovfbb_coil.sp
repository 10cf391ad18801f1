* rovfbb_coil: lumped on-chip coil, Q 10 at 2.44 GHz, winding capacitance of the kit's spirals

.subckt rovfbb_coil A B l=1n
L1 A M {l}
R1 M B {2*3.14159265*2.44e9*l/10}
C1 A B {20f*l/1n}                      $ 20 fF per nH, as the kit's ind_05_125 and ind_05_220 carry
.ends rovfbb_coil
