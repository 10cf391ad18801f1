v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mr1 to Mr3: a series stack of M1's 0.15 um segments with its 2.5 um fingers, 8 fingers each (9 um2 in all), so the replica keeps M1's short-channel threshold and its corner shift at about 0.1 mA} -300 -220 0 0 0.2 0.2 {}
T {Rchk1, Rchk2: 57 kOhm chokes, each drawn as one straight 60 um segment, keep the mirror off the RF gates and add under 0.05 dB of noise} -300 -200 0 0 0.2 0.2 {}
T {Cfil1 to Cfil4: four 25 um units, 5.08 pF in all, with the chokes filter the mirror's noise far below 2.44 GHz. MIM units stay under the 30 um that Magic draws} -300 -180 0 0 0.2 0.2 {}
T {VSS ties the substrate, which the stack and the chokes share. The wiring capacitance comes from the extracted layout} -300 -160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -60 0 1 {name=p1 lab=IREF}
C {iopin.sym} 300 -60 0 0 {name=p2 lab=VG1}
C {iopin.sym} 300 0 0 0 {name=p3 lab=VG2}
C {iopin.sym} 300 60 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=Mr1 L=0.15 W=20 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mr2 L=0.15 W=20 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} 20 -30 0 0 {name=l16 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 20 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=Mr3 L=0.15 W=20 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l19 lab=IREF}
C {lab_pin.sym} 20 70 0 0 {name=l20 lab=n2}
C {lab_pin.sym} 20 130 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=Rchk1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=VG1}
C {lab_pin.sym} 100 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=Rchk2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l8 lab=IREF}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=VG2}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 60 0 0 {name=Cfil1 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l23 lab=IREF}
C {lab_pin.sym} -280 90 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 60 0 0 {name=Cfil2 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -220 30 0 0 {name=l25 lab=IREF}
C {lab_pin.sym} -220 90 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 60 0 0 {name=Cfil3 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -160 30 0 0 {name=l27 lab=IREF}
C {lab_pin.sym} -160 90 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 60 0 0 {name=Cfil4 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -100 30 0 0 {name=l29 lab=IREF}
C {lab_pin.sym} -100 90 0 0 {name=l30 lab=VSS}
