v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M2: 12 fingers of 5 um, at the density of M1 and 0.69 of its current, so gm2 dominates the interstage losses} -300 -220 0 0 0.2 0.2 {}
T {C4: 2 pF in the flat region of the interstage at 2.44 GHz with L4 of 6 nH, bottom plate on S2} -300 -200 0 0 0.2 0.2 {}
T {Cg2: 5 pF puts 13 ohm on the common gate at 2.44 GHz} -300 -180 0 0 0.2 0.2 {}
T {Ddn: deep n-well to substrate junction of the 13 x 12 um tub. The p-well to deep n-well diode is left out, see doc/failures.rst} -300 -160 0 0 0.2 0.2 {}
T {Cw*: wire estimates until the layout is extracted} -300 -140 0 0 0.2 0.2 {}
C {iopin.sym} -300 -30 0 1 {name=p1 lab=D1}
C {iopin.sym} 20 30 0 0 {name=p2 lab=S2}
C {iopin.sym} -60 0 0 1 {name=p3 lab=G}
C {iopin.sym} 20 -30 0 0 {name=p4 lab=D}
C {iopin.sym} 20 0 0 0 {name=p5 lab=B}
C {iopin.sym} 300 -30 0 0 {name=p6 lab=NW}
C {iopin.sym} 300 30 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2 L=0.15 W=60 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 60 0 0 {name=C4 W=31.6 L=31.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -140 30 0 0 {name=l2 lab=D1}
C {lab_pin.sym} -140 90 0 0 {name=l3 lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 60 0 0 {name=Cg2 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -80 30 0 0 {name=l4 lab=G}
C {lab_pin.sym} -80 90 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/diode.sym} 160 60 0 0 {name=Ddn model=model__parasitic__diode_ps2dn area=300 perim=70 spiceprefix=X}
C {lab_pin.sym} 160 30 0 0 {name=l8 lab=NW}
C {lab_pin.sym} 160 90 0 0 {name=l9 lab=VSS}
C {capa.sym} -200 120 0 0 {name=Cwd1 value=10f m=1}
C {lab_pin.sym} -200 90 0 0 {name=l10 lab=D1}
C {lab_pin.sym} -200 150 0 0 {name=l11 lab=VSS}
C {capa.sym} 220 120 0 0 {name=Cws2 value=10f m=1}
C {lab_pin.sym} 220 90 0 0 {name=l12 lab=S2}
C {lab_pin.sym} 220 150 0 0 {name=l13 lab=VSS}
C {capa.sym} 280 120 0 0 {name=Cwd value=10f m=1}
C {lab_pin.sym} 280 90 0 0 {name=l14 lab=D}
C {lab_pin.sym} 280 150 0 0 {name=l15 lab=VSS}
