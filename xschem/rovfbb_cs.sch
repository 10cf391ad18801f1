v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: 32 fingers of 2.5 um give gm1 of 20 mS at 1.7 mA, 17 times IREF. The mirror sets the density, IC 2.7 at code 0. Short fingers, each contacted at both ends, give 2.1 ohm of distributed gate resistance} -260 -200 0 0 0.2 0.2 {}
T {Cex: 120 fF across G-S, so Ls degenerates Cgs plus Cex rather than the 100 fF pad, and Q_in falls from 4 to 1.3} -260 -180 0 0 0.2 0.2 {}
T {NW ties the deep n-well and VSS the substrate. Their diode is left out, since Magic extracts it only under the photo layer. The wiring capacitance comes from the extracted layout} -260 -160 0 0 0.2 0.2 {}
C {iopin.sym} -260 0 0 1 {name=p1 lab=G}
C {iopin.sym} 20 -30 0 0 {name=p2 lab=D}
C {iopin.sym} 20 30 0 0 {name=p3 lab=S}
C {iopin.sym} 20 0 0 0 {name=p4 lab=B}
C {iopin.sym} 200 -30 0 0 {name=p5 lab=NW}
C {iopin.sym} 200 30 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=80 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 60 0 0 {name=Cex W=7.8 L=7.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -100 30 0 0 {name=l2 lab=G}
C {lab_pin.sym} -100 90 0 0 {name=l3 lab=S}
