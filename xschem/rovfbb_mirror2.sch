v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mr1 to Mr3: a series stack of M1's 0.15 um segments with its 2.5 um fingers, 8 fingers each (9 um2 in all), so the replica keeps M1's short-channel threshold and its corner shift at about 0.1 mA} -300 -220 0 0 0.2 0.2 {}
T {Rchk1P, Rchk1N, Rchk2: 57 kOhm chokes, each drawn as one straight 60 um segment. Each M1 gate has its own, so the two gates never share an RF node, and each adds under 0.05 dB of noise} -300 -200 0 0 0.2 0.2 {}
T {Cfil1 to Cfil4: four 25 um units, 5.08 pF in all, with the chokes filter the mirror's noise far below 2.44 GHz. MIM units stay under the 30 um that Magic draws} -300 -180 0 0 0.2 0.2 {}
T {Mr4 to Mr6: the loop-mode stack, loop_fingers = 2 fingers of 2.5 um a segment (W 5) in Mr1 to Mr3's order, so it keeps the replica's threshold. With LOOP high it carries 2/10 of IREF and lowers both gates by 16.0 mV at tt, 19.2 mV at ss_hot and 13.9 mV at ff_cold (single-ended mirror_alone, extracted layout). Three fingers (22.5 mV at tt) railed the loop at its top stop at ss_hot; two put the tt die at VB of 0.16 V (bench loop)} 380 -340 0 0 0.2 0.2 {}
T {Mloop: 8 fingers of 5 um. LOOP is only 1.71 V at ss_hot with the source at 0.76 V, and there it still drops just 3.9 mV (1.2 mV at tt, mirror_alone, extracted layout). Mr4 stays in saturation, so a switch a tenth as wide, with 17.8 mV across it, moves the drop by only 0.1 mV at tt (schematic)} 380 -320 0 0 0.2 0.2 {}
T {Mpd: 2 fingers of 4 um hold the gate node at 14.9 mV at ss_hot with 0.12 mA still flowing, against 50 mV allowed (single-ended mirror_alone, extracted layout)} 380 -300 0 0 0.2 0.2 {}
T {VSS ties the substrate, which the stack and the chokes share. CwIREF is the single-ended mirror's extracted IREF net (272 fF), a wire load until the pair mirror is drawn} -300 -160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -60 0 1 {name=p1 lab=IREF}
C {iopin.sym} 300 -60 0 0 {name=p2 lab=VG1P}
C {iopin.sym} 300 -30 0 0 {name=p7 lab=VG1N}
C {iopin.sym} 300 0 0 0 {name=p3 lab=VG2}
C {iopin.sym} 300 60 0 0 {name=p4 lab=VSS}
C {ipin.sym} -300 120 0 0 {name=p5 lab=LOOP}
C {ipin.sym} -300 180 0 0 {name=p6 lab=PD}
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
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=Rchk1P W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=VG1P}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=Mr4 L=0.15 W=5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l31 lab=IREF}
C {lab_pin.sym} 420 -130 0 0 {name=l32 lab=nl}
C {lab_pin.sym} 420 -70 0 0 {name=l33 lab=n4}
C {lab_pin.sym} 420 -100 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mr5 L=0.15 W=5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l35 lab=IREF}
C {lab_pin.sym} 420 -30 0 0 {name=l36 lab=n4}
C {lab_pin.sym} 420 30 0 0 {name=l37 lab=n5}
C {lab_pin.sym} 420 0 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=Mr6 L=0.15 W=5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l39 lab=IREF}
C {lab_pin.sym} 420 70 0 0 {name=l40 lab=n5}
C {lab_pin.sym} 420 130 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=Mloop L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -220 0 0 {name=l43 lab=LOOP}
C {lab_pin.sym} 420 -250 0 0 {name=l44 lab=IREF}
C {lab_pin.sym} 420 -190 0 0 {name=l45 lab=nl}
C {lab_pin.sym} 420 -220 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -220 0 0 {name=Mpd L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -220 0 0 {name=l47 lab=PD}
C {lab_pin.sym} 540 -250 0 0 {name=l48 lab=IREF}
C {lab_pin.sym} 540 -190 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 540 -220 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 0 0 0 {name=Rchk1N W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -30 0 0 {name=l51 lab=IREF}
C {lab_pin.sym} 280 30 0 0 {name=l52 lab=VG1N}
C {lab_pin.sym} 260 0 0 0 {name=l53 lab=VSS}
C {capa.sym} -40 60 0 0 {name=CwIREF m=1 value=272f}
C {lab_pin.sym} -40 30 0 0 {name=l54 lab=IREF}
C {lab_pin.sym} -40 90 0 0 {name=l55 lab=VSS}
