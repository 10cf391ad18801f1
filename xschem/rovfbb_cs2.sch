v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1P, M1N: each as the single-ended M1, 32 fingers of 2.5 um for gm1 of 20 mS at 1.7 mA and 2.1 ohm of distributed gate resistance. Both sit in one p-well on B, so one VB trims the pair} -260 -260 0 0 0.2 0.2 {}
T {CexP, CexN: 120 fF across each gate and source, as in the single-ended stage, so Ls degenerates Cgs plus Cex and not the pad} -260 -240 0 0 0.2 0.2 {}
T {CwGP to CwDN: wire loads until the pair is drawn. Gate and source take the single-ended core's extracted RFIN (36 fF) and S1 (38 fF) nets, the drain half of its D1 net (156 fF), the rest of which sits on the cascode side} -260 -220 0 0 0.2 0.2 {}
T {NW ties the deep n-well and VSS the substrate. Their diode is left out, as in the single-ended stage} -260 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -60 0 1 {name=p1 lab=GP}
C {iopin.sym} -400 -30 0 1 {name=p2 lab=GN}
C {iopin.sym} -400 0 0 1 {name=p3 lab=DP}
C {iopin.sym} -400 30 0 1 {name=p4 lab=DN}
C {iopin.sym} -400 60 0 1 {name=p5 lab=SP}
C {iopin.sym} -400 90 0 1 {name=p6 lab=SN}
C {iopin.sym} -400 120 0 1 {name=p7 lab=B}
C {iopin.sym} -400 150 0 1 {name=p8 lab=NW}
C {iopin.sym} -400 180 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1P L=0.15 W=80 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=GP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=DP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1N L=0.15 W=80 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=DN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=SN}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=B}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 160 0 0 {name=CexP W=7.8 L=7.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -100 130 0 0 {name=l9 lab=GP}
C {lab_pin.sym} -100 190 0 0 {name=l10 lab=SP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 160 0 0 {name=CexN W=7.8 L=7.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 130 0 0 {name=l11 lab=GN}
C {lab_pin.sym} 100 190 0 0 {name=l12 lab=SN}
C {capa.sym} 0 300 0 0 {name=CwGP m=1 value=36f}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=GP}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=VSS}
C {capa.sym} 60 300 0 0 {name=CwGN m=1 value=36f}
C {lab_pin.sym} 60 270 0 0 {name=l15 lab=GN}
C {lab_pin.sym} 60 330 0 0 {name=l16 lab=VSS}
C {capa.sym} 120 300 0 0 {name=CwSP m=1 value=38f}
C {lab_pin.sym} 120 270 0 0 {name=l17 lab=SP}
C {lab_pin.sym} 120 330 0 0 {name=l18 lab=VSS}
C {capa.sym} 180 300 0 0 {name=CwSN m=1 value=38f}
C {lab_pin.sym} 180 270 0 0 {name=l19 lab=SN}
C {lab_pin.sym} 180 330 0 0 {name=l20 lab=VSS}
C {capa.sym} 240 300 0 0 {name=CwDP m=1 value=78f}
C {lab_pin.sym} 240 270 0 0 {name=l21 lab=DP}
C {lab_pin.sym} 240 330 0 0 {name=l22 lab=VSS}
C {capa.sym} 300 300 0 0 {name=CwDN m=1 value=78f}
C {lab_pin.sym} 300 270 0 0 {name=l23 lab=DN}
C {lab_pin.sym} 300 330 0 0 {name=l24 lab=VSS}
