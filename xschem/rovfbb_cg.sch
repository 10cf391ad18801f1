v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M2: 24 fingers of 2.5 um, at the density of M1 and 0.68 of its current, so gm2 dominates the interstage losses. Short fingers keep the gate resistance low} -300 -220 0 0 0.2 0.2 {}
T {C4a, C4b: two 22.3 um units, 2.02 pF in all, in the flat region of the interstage at 2.44 GHz with L4 of 7 nH, bottom plate on S2} -300 -200 0 0 0.2 0.2 {}
T {Cg2a to Cg2c: three 28.8 um units, 5.03 pF in all, put 13 ohm on the common gate at 2.44 GHz. MIM units stay under the 30 um that Magic draws} -300 -180 0 0 0.2 0.2 {}
T {NW ties the deep n-well and VSS the substrate. Their diode is left out, since Magic extracts it only under the photo layer. The wiring capacitance comes from the extracted layout} -300 -160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -30 0 1 {name=p1 lab=D1}
C {iopin.sym} 20 30 0 0 {name=p2 lab=S2}
C {iopin.sym} -60 0 0 1 {name=p3 lab=G}
C {iopin.sym} 20 -30 0 0 {name=p4 lab=D}
C {iopin.sym} 20 0 0 0 {name=p5 lab=B}
C {iopin.sym} 300 -30 0 0 {name=p6 lab=NW}
C {iopin.sym} 300 30 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2 L=0.15 W=60 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 160 0 0 {name=C4a W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -260 130 0 0 {name=l2 lab=D1}
C {lab_pin.sym} -260 190 0 0 {name=l3 lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 160 0 0 {name=C4b W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 130 0 0 {name=l4 lab=D1}
C {lab_pin.sym} -200 190 0 0 {name=l5 lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 160 0 0 {name=Cg2a W=28.8 L=28.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -140 130 0 0 {name=l6 lab=G}
C {lab_pin.sym} -140 190 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 160 0 0 {name=Cg2b W=28.8 L=28.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -80 130 0 0 {name=l8 lab=G}
C {lab_pin.sym} -80 190 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 160 0 0 {name=Cg2c W=28.8 L=28.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -20 130 0 0 {name=l10 lab=G}
C {lab_pin.sym} -20 190 0 0 {name=l11 lab=VSS}
