v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M2P, M2N: each as the single-ended M2, 24 fingers of 2.5 um at the density of M1 and 0.68 of its current. Both sit in one p-well on B} -300 -280 0 0 0.2 0.2 {}
T {C4P1 to C4N2: two 22.3 um units a side (2.02 pF), as in the single-ended stage. A search over C4, a shunt at D1 and the shunts below added none to C4 or D1} -300 -260 0 0 0.2 0.2 {}
T {CsP, CsN: one 25 um unit a side (1.27 pF) from S2 to VSS. The half of L4 that a side sees is 3.6 nH, against 7 nH in the single-ended stage, so S2 takes the capacitance that tunes it at 2.44 GHz (tuned at tt, code 2, with C4 held)} -300 -300 0 0 0.2 0.2 {}
T {CdP, CdN: one 12 um unit a side (0.30 pF) from the drain to VSS. With the 3.6 nH half of Lload and Cout of 0.59 pF it lifts the 50 ohm load to M2's drain; at 0.6 pF or none the output match falls to -4 dB} -300 -320 0 0 0.2 0.2 {}
T {Cg2a to Cg2c: three 28.8 um units (5.03 pF) on the shared gate. G is a virtual ground for the differential signal, so they serve the common mode and keep M2's gate quiet when the sides differ} -300 -240 0 0 0.2 0.2 {}
T {CwD1P to CwG: wire loads until the pair is drawn, from the single-ended core's extracted nets: half of D1 (156 fF), S2 (158 fF), D2 (49 fF) and the gate net g2 (256 fF)} -300 -220 0 0 0.2 0.2 {}
T {NW ties the deep n-well and VSS the substrate. Their diode is left out, as in the single-ended stage} -300 -200 0 0 0.2 0.2 {}
C {iopin.sym} -500 -60 0 1 {name=p1 lab=D1P}
C {iopin.sym} -500 -30 0 1 {name=p2 lab=D1N}
C {iopin.sym} -500 0 0 1 {name=p3 lab=S2P}
C {iopin.sym} -500 30 0 1 {name=p4 lab=S2N}
C {iopin.sym} -500 60 0 1 {name=p5 lab=G}
C {iopin.sym} -500 90 0 1 {name=p6 lab=DP}
C {iopin.sym} -500 120 0 1 {name=p7 lab=DN}
C {iopin.sym} -500 150 0 1 {name=p8 lab=B}
C {iopin.sym} -500 180 0 1 {name=p9 lab=NW}
C {iopin.sym} -500 210 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2P L=0.15 W=60 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=DP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=S2P}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2N L=0.15 W=60 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=G}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=DN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=S2N}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=B}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 160 0 0 {name=C4P1 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -260 130 0 0 {name=l9 lab=D1P}
C {lab_pin.sym} -260 190 0 0 {name=l10 lab=S2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 160 0 0 {name=C4P2 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 130 0 0 {name=l11 lab=D1P}
C {lab_pin.sym} -200 190 0 0 {name=l12 lab=S2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 160 0 0 {name=C4N1 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -140 130 0 0 {name=l13 lab=D1N}
C {lab_pin.sym} -140 190 0 0 {name=l14 lab=S2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 160 0 0 {name=C4N2 W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -80 130 0 0 {name=l15 lab=D1N}
C {lab_pin.sym} -80 190 0 0 {name=l16 lab=S2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=Cg2a W=28.8 L=28.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l17 lab=G}
C {lab_pin.sym} 0 190 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 160 0 0 {name=Cg2b W=28.8 L=28.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 60 130 0 0 {name=l19 lab=G}
C {lab_pin.sym} 60 190 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 160 0 0 {name=Cg2c W=28.8 L=28.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l21 lab=G}
C {lab_pin.sym} 120 190 0 0 {name=l22 lab=VSS}
C {capa.sym} 0 300 0 0 {name=CwD1P m=1 value=78f}
C {lab_pin.sym} 0 270 0 0 {name=l23 lab=D1P}
C {lab_pin.sym} 0 330 0 0 {name=l24 lab=VSS}
C {capa.sym} 60 300 0 0 {name=CwD1N m=1 value=78f}
C {lab_pin.sym} 60 270 0 0 {name=l25 lab=D1N}
C {lab_pin.sym} 60 330 0 0 {name=l26 lab=VSS}
C {capa.sym} 120 300 0 0 {name=CwS2P m=1 value=158f}
C {lab_pin.sym} 120 270 0 0 {name=l27 lab=S2P}
C {lab_pin.sym} 120 330 0 0 {name=l28 lab=VSS}
C {capa.sym} 180 300 0 0 {name=CwS2N m=1 value=158f}
C {lab_pin.sym} 180 270 0 0 {name=l29 lab=S2N}
C {lab_pin.sym} 180 330 0 0 {name=l30 lab=VSS}
C {capa.sym} 240 300 0 0 {name=CwDP m=1 value=49f}
C {lab_pin.sym} 240 270 0 0 {name=l31 lab=DP}
C {lab_pin.sym} 240 330 0 0 {name=l32 lab=VSS}
C {capa.sym} 300 300 0 0 {name=CwDN m=1 value=49f}
C {lab_pin.sym} 300 270 0 0 {name=l33 lab=DN}
C {lab_pin.sym} 300 330 0 0 {name=l34 lab=VSS}
C {capa.sym} 360 300 0 0 {name=CwG m=1 value=256f}
C {lab_pin.sym} 360 270 0 0 {name=l35 lab=G}
C {lab_pin.sym} 360 330 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 160 0 0 {name=CsP W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=l37 lab=S2P}
C {lab_pin.sym} 200 190 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 160 0 0 {name=CsN W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 130 0 0 {name=l39 lab=S2N}
C {lab_pin.sym} 260 190 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 160 0 0 {name=CdP W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l41 lab=DP}
C {lab_pin.sym} 320 190 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 160 0 0 {name=CdN W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l43 lab=DN}
C {lab_pin.sym} 380 190 0 0 {name=l44 lab=VSS}
