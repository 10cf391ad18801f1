v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1880 0 0 0 {name=p1
lab=VG}
C {iopin.sym} 2600 -30 0 0 {name=p2
lab=D1}
C {iopin.sym} 1920 -30 0 0 {name=p3
lab=X}
C {iopin.sym} 1920 0 0 0 {name=p4
lab=VB}
C {iopin.sym} 20 -30 0 0 {name=p5
lab=VDD18}
C {iopin.sym} 20 90 0 0 {name=p6
lab=VSS}
C {iopin.sym} -20 0 0 0 {name=p7
lab=LOOP}
C {iopin.sym} 180 100 0 0 {name=p8
lab=PD}
C {iopin.sym} 1920 -330 0 0 {name=p9
lab=ISENSE}
T {LOOP inverter, pfet 0.84/0.15 and nfet 0.42/0.15 um, as the ladder's.
EN, the NOR of LOOPB and PD, is the supply of the amplifier and its
bias, so they run only in loop mode out of standby. Its series pfets
are 8/0.15 um and drop under 25 mV at the 13 to 24 uA of the corners;
its pull-downs hold EN at VSS. ENB, a minimum inverter, drives the
hold-down gates.} -100 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1
lab=LOOPB}
C {lab_pin.sym} 20 0 0 0 {name=l2
lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MLN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l3
lab=LOOP}
C {lab_pin.sym} 20 60 0 0 {name=l4
lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MNP1
L=0.15
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5
lab=VDD18}
C {lab_pin.sym} 220 30 0 0 {name=l6
lab=nor1}
C {lab_pin.sym} 180 0 0 0 {name=l7
lab=LOOPB}
C {lab_pin.sym} 220 0 0 0 {name=l8
lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MNP2
L=0.15
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l9
lab=nor1}
C {lab_pin.sym} 220 130 0 0 {name=l10
lab=EN}
C {lab_pin.sym} 220 100 0 0 {name=l11
lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l12
lab=EN}
C {lab_pin.sym} 220 230 0 0 {name=l13
lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l14
lab=LOOPB}
C {lab_pin.sym} 220 200 0 0 {name=l15
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 200 0 0 {name=MNN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l16
lab=EN}
C {lab_pin.sym} 360 230 0 0 {name=l17
lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l18
lab=PD}
C {lab_pin.sym} 360 200 0 0 {name=l19
lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MEP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l20
lab=VDD18}
C {lab_pin.sym} 500 30 0 0 {name=l21
lab=ENB}
C {lab_pin.sym} 460 0 0 0 {name=l22
lab=EN}
C {lab_pin.sym} 500 0 0 0 {name=l23
lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=MEN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 90 0 0 {name=l24
lab=VSS}
C {lab_pin.sym} 460 60 0 0 {name=l25
lab=EN}
C {lab_pin.sym} 500 60 0 0 {name=l26
lab=VSS}
T {Self-biased reference on EN, 0.65 uA a branch at tt. MB4 is four
copies of MB3, so RB sets the current. RB is the divider's
res_high_po, so the pair's gm follows the divider's current over the
resistor corners. The pfets are long to match the tail; MB3 and MB4 at
W 4, L 1 run near weak inversion.} -1000 300 0 0 0.25 0.25 {}
T {Start-up: MUP, pfet_01v8 0.42/20 um, lifts su while nb is low, and MU3
pulls pb down until the reference runs and MUN, 10/0.5 um on nb, takes
su back to VSS. MUP costs 0.35 to 0.73 uA while the loop runs. A diode
chain from pb to nb started the reference only after microseconds,
since pb carries the tail's gate. MBO and MUO hold nb and su at VSS
while EN is off.} -1000 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 500 0 0 {name=MB1
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -880 470 0 0 {name=l27
lab=EN}
C {lab_pin.sym} -880 530 0 0 {name=l28
lab=pb}
C {lab_pin.sym} -920 500 0 0 {name=l29
lab=pb}
C {lab_pin.sym} -880 500 0 0 {name=l30
lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} -760 500 0 0 {name=MB2
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -740 470 0 0 {name=l31
lab=EN}
C {lab_pin.sym} -740 530 0 0 {name=l32
lab=nb}
C {lab_pin.sym} -780 500 0 0 {name=l33
lab=pb}
C {lab_pin.sym} -740 500 0 0 {name=l34
lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} -760 600 0 0 {name=MB3
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -740 570 0 0 {name=l35
lab=nb}
C {lab_pin.sym} -740 630 0 0 {name=l36
lab=VSS}
C {lab_pin.sym} -780 600 0 0 {name=l37
lab=nb}
C {lab_pin.sym} -740 600 0 0 {name=l38
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -900 700 0 0 {name=MB4a
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -880 670 0 0 {name=l39
lab=pb}
C {lab_pin.sym} -880 730 0 0 {name=l40
lab=rs}
C {lab_pin.sym} -920 700 0 0 {name=l41
lab=nb}
C {lab_pin.sym} -880 700 0 0 {name=l42
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -760 700 0 0 {name=MB4b
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -740 670 0 0 {name=l43
lab=pb}
C {lab_pin.sym} -740 730 0 0 {name=l44
lab=rs}
C {lab_pin.sym} -780 700 0 0 {name=l45
lab=nb}
C {lab_pin.sym} -740 700 0 0 {name=l46
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -620 700 0 0 {name=MB4c
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -600 670 0 0 {name=l47
lab=pb}
C {lab_pin.sym} -600 730 0 0 {name=l48
lab=rs}
C {lab_pin.sym} -640 700 0 0 {name=l49
lab=nb}
C {lab_pin.sym} -600 700 0 0 {name=l50
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -480 700 0 0 {name=MB4d
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -460 670 0 0 {name=l51
lab=pb}
C {lab_pin.sym} -460 730 0 0 {name=l52
lab=rs}
C {lab_pin.sym} -500 700 0 0 {name=l53
lab=nb}
C {lab_pin.sym} -460 700 0 0 {name=l54
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -900 800 0 0 {name=RB
W=0.35
L=75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -900 770 0 0 {name=l55
lab=rs}
C {lab_pin.sym} -900 830 0 0 {name=l56
lab=VSS}
C {lab_pin.sym} -920 800 0 0 {name=l57
lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -340 500 0 0 {name=MUP
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 470 0 0 {name=l58
lab=EN}
C {lab_pin.sym} -320 530 0 0 {name=l59
lab=su}
C {lab_pin.sym} -360 500 0 0 {name=l60
lab=VSS}
C {lab_pin.sym} -320 500 0 0 {name=l61
lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} -340 600 0 0 {name=MUN
L=0.5
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 570 0 0 {name=l62
lab=su}
C {lab_pin.sym} -320 630 0 0 {name=l63
lab=VSS}
C {lab_pin.sym} -360 600 0 0 {name=l64
lab=nb}
C {lab_pin.sym} -320 600 0 0 {name=l65
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -620 600 0 0 {name=MU3
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -600 570 0 0 {name=l66
lab=pb}
C {lab_pin.sym} -600 630 0 0 {name=l67
lab=VSS}
C {lab_pin.sym} -640 600 0 0 {name=l68
lab=su}
C {lab_pin.sym} -600 600 0 0 {name=l69
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=MUO
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 570 0 0 {name=l70
lab=su}
C {lab_pin.sym} -180 630 0 0 {name=l71
lab=VSS}
C {lab_pin.sym} -220 600 0 0 {name=l72
lab=ENB}
C {lab_pin.sym} -180 600 0 0 {name=l73
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -480 600 0 0 {name=MBO
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -460 570 0 0 {name=l74
lab=nb}
C {lab_pin.sym} -460 630 0 0 {name=l75
lab=VSS}
C {lab_pin.sym} -500 600 0 0 {name=l76
lab=ENB}
C {lab_pin.sym} -460 600 0 0 {name=l77
lab=VSS}
T {RB: W 0.35, L 75 um, 76 kOhm at tt.} -870 840 0 0 0.25 0.25 {}
T {Tail MT: 26 fingers of MB1's 2/2 um pfet, 16 uA at tt. Pair MA1 (X)
and MA2 (REF): pfet_01v8, 16 fingers of 5 um, L 1, body on VDD18.
Their regular threshold and the reverse body bias hold the tail 0.98
to 1.08 V above REF, so OUT reaches 1.36 V at ss_hot with MA2 still
saturated; the low-threshold pfet put the tail 0.3 V lower. Loads MA3
and MA4: nfet_01v8, 8 fingers of 1 um, L 4, for low output
conductance.} 700 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MT
L=2
W=52
nf=26
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l78
lab=EN}
C {lab_pin.sym} 920 -30 0 0 {name=l79
lab=tail}
C {lab_pin.sym} 880 -60 0 0 {name=l80
lab=pb}
C {lab_pin.sym} 920 -60 0 0 {name=l81
lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=MA1
L=1
W=80
nf=16
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l82
lab=tail}
C {lab_pin.sym} 820 90 0 0 {name=l83
lab=dn}
C {lab_pin.sym} 780 60 0 0 {name=l84
lab=X}
C {lab_pin.sym} 820 60 0 0 {name=l85
lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 1000 60 0 0 {name=MA2
L=1
W=80
nf=16
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l86
lab=tail}
C {lab_pin.sym} 1020 90 0 0 {name=l87
lab=OUT}
C {lab_pin.sym} 980 60 0 0 {name=l88
lab=REF}
C {lab_pin.sym} 1020 60 0 0 {name=l89
lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MA3
L=4
W=8
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l90
lab=dn}
C {lab_pin.sym} 820 190 0 0 {name=l91
lab=VSS}
C {lab_pin.sym} 780 160 0 0 {name=l92
lab=dn}
C {lab_pin.sym} 820 160 0 0 {name=l93
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MA4
L=4
W=8
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l94
lab=OUT}
C {lab_pin.sym} 1020 190 0 0 {name=l95
lab=VSS}
C {lab_pin.sym} 980 160 0 0 {name=l96
lab=dn}
C {lab_pin.sym} 1020 160 0 0 {name=l97
lab=VSS}
T {RD1 to RD12: 12 units on the diode side draw from dn (0.73 V) what the
divider's 19 units draw at OUT 1.15 V, so the mirror's output leg
feeds the divider without an input error of its own. With the mirror's
output conductance this centres X's error over the regulated outputs,
-5.4 mV at 0.46 V (ff_hot) to +5.3 mV at 1.36 V (ss_hot), bench sense
on the schematic.} 700 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 720 360 0 0 {name=RD1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 330 0 0 {name=l98
lab=dn}
C {lab_pin.sym} 720 390 0 0 {name=l99
lab=rd1}
C {lab_pin.sym} 700 360 0 0 {name=l100
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 440 0 0 {name=RD2
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 410 0 0 {name=l101
lab=rd1}
C {lab_pin.sym} 720 470 0 0 {name=l102
lab=rd2}
C {lab_pin.sym} 700 440 0 0 {name=l103
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 520 0 0 {name=RD3
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 490 0 0 {name=l104
lab=rd2}
C {lab_pin.sym} 720 550 0 0 {name=l105
lab=rd3}
C {lab_pin.sym} 700 520 0 0 {name=l106
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=RD4
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 570 0 0 {name=l107
lab=rd3}
C {lab_pin.sym} 720 630 0 0 {name=l108
lab=rd4}
C {lab_pin.sym} 700 600 0 0 {name=l109
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 680 0 0 {name=RD5
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 650 0 0 {name=l110
lab=rd4}
C {lab_pin.sym} 720 710 0 0 {name=l111
lab=rd5}
C {lab_pin.sym} 700 680 0 0 {name=l112
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 760 0 0 {name=RD6
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 730 0 0 {name=l113
lab=rd5}
C {lab_pin.sym} 720 790 0 0 {name=l114
lab=rd6}
C {lab_pin.sym} 700 760 0 0 {name=l115
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 840 0 0 {name=RD7
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 810 0 0 {name=l116
lab=rd6}
C {lab_pin.sym} 720 870 0 0 {name=l117
lab=rd7}
C {lab_pin.sym} 700 840 0 0 {name=l118
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 920 0 0 {name=RD8
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 890 0 0 {name=l119
lab=rd7}
C {lab_pin.sym} 720 950 0 0 {name=l120
lab=rd8}
C {lab_pin.sym} 700 920 0 0 {name=l121
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 1000 0 0 {name=RD9
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 970 0 0 {name=l122
lab=rd8}
C {lab_pin.sym} 720 1030 0 0 {name=l123
lab=rd9}
C {lab_pin.sym} 700 1000 0 0 {name=l124
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 1080 0 0 {name=RD10
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1050 0 0 {name=l125
lab=rd9}
C {lab_pin.sym} 720 1110 0 0 {name=l126
lab=rd10}
C {lab_pin.sym} 700 1080 0 0 {name=l127
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 1160 0 0 {name=RD11
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1130 0 0 {name=l128
lab=rd10}
C {lab_pin.sym} 720 1190 0 0 {name=l129
lab=rd11}
C {lab_pin.sym} 700 1160 0 0 {name=l130
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 1240 0 0 {name=RD12
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1210 0 0 {name=l131
lab=rd11}
C {lab_pin.sym} 720 1270 0 0 {name=l132
lab=VSS}
C {lab_pin.sym} 700 1240 0 0 {name=l133
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 160 0 0 {name=MAO
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1160 130 0 0 {name=l134
lab=OUT}
C {lab_pin.sym} 1160 190 0 0 {name=l135
lab=VSS}
C {lab_pin.sym} 1120 160 0 0 {name=l136
lab=ENB}
C {lab_pin.sym} 1160 160 0 0 {name=l137
lab=VSS}
T {Without the core rail REF sits near 0 V, and the amplifier would drive
VB to its top stop and past it from a charged VB. MDN, nfet_01v8_lvt
4/0.5 um, reads REF against a quarter of the bias current from MDP
(1/4 of MB1), and MAR (1/0.15 um) holds OUT low until REF passes about
0.3 V, well under the 0.55 V or more it has in use.} 1200 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 360 0 0 {name=MDP
L=2
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l138
lab=EN}
C {lab_pin.sym} 1300 390 0 0 {name=l139
lab=RLO}
C {lab_pin.sym} 1260 360 0 0 {name=l140
lab=pb}
C {lab_pin.sym} 1300 360 0 0 {name=l141
lab=VDD18}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 460 0 0 {name=MDN
L=0.5
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l142
lab=RLO}
C {lab_pin.sym} 1300 490 0 0 {name=l143
lab=VSS}
C {lab_pin.sym} 1260 460 0 0 {name=l144
lab=REF}
C {lab_pin.sym} 1300 460 0 0 {name=l145
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 360 0 0 {name=MAR
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1160 330 0 0 {name=l146
lab=OUT}
C {lab_pin.sym} 1160 390 0 0 {name=l147
lab=VSS}
C {lab_pin.sym} 1120 360 0 0 {name=l148
lab=RLO}
C {lab_pin.sym} 1160 360 0 0 {name=l149
lab=VSS}
T {Divider: 15 units from OUT to TAP and 4 to VSS, res_high_po 0.35 x 60
um (57 kOhm, the mirror's choke), 0.2105, so VB stays at 0.398 V or
less with OUT at 1.89 V. 19 units, 1.08 MOhm, keep the divider under
1.3 uA. Cc, MIM 25 x 25 um across the top part with its bottom plate
on OUT, compensates the divider for 4.8 pF on VB, so VB follows OUT
instead of lagging it by a pole near 0.16 MHz. MV, nfet_01v8 10/0.15
um, closes on LOOP; about 0.1 kOhm puts its pole with VB's load above
200 MHz.} 1450 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1550 0 0 0 {name=R1_1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 -30 0 0 {name=l150
lab=OUT}
C {lab_pin.sym} 1550 30 0 0 {name=l151
lab=rt1}
C {lab_pin.sym} 1530 0 0 0 {name=l152
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 80 0 0 {name=R1_2
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 50 0 0 {name=l153
lab=rt1}
C {lab_pin.sym} 1550 110 0 0 {name=l154
lab=rt2}
C {lab_pin.sym} 1530 80 0 0 {name=l155
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 160 0 0 {name=R1_3
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 130 0 0 {name=l156
lab=rt2}
C {lab_pin.sym} 1550 190 0 0 {name=l157
lab=rt3}
C {lab_pin.sym} 1530 160 0 0 {name=l158
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 240 0 0 {name=R1_4
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 210 0 0 {name=l159
lab=rt3}
C {lab_pin.sym} 1550 270 0 0 {name=l160
lab=rt4}
C {lab_pin.sym} 1530 240 0 0 {name=l161
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 320 0 0 {name=R1_5
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 290 0 0 {name=l162
lab=rt4}
C {lab_pin.sym} 1550 350 0 0 {name=l163
lab=rt5}
C {lab_pin.sym} 1530 320 0 0 {name=l164
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 400 0 0 {name=R1_6
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 370 0 0 {name=l165
lab=rt5}
C {lab_pin.sym} 1550 430 0 0 {name=l166
lab=rt6}
C {lab_pin.sym} 1530 400 0 0 {name=l167
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 480 0 0 {name=R1_7
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 450 0 0 {name=l168
lab=rt6}
C {lab_pin.sym} 1550 510 0 0 {name=l169
lab=rt7}
C {lab_pin.sym} 1530 480 0 0 {name=l170
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 560 0 0 {name=R1_8
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 530 0 0 {name=l171
lab=rt7}
C {lab_pin.sym} 1550 590 0 0 {name=l172
lab=rt8}
C {lab_pin.sym} 1530 560 0 0 {name=l173
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 640 0 0 {name=R1_9
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 610 0 0 {name=l174
lab=rt8}
C {lab_pin.sym} 1550 670 0 0 {name=l175
lab=rt9}
C {lab_pin.sym} 1530 640 0 0 {name=l176
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 720 0 0 {name=R1_10
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 690 0 0 {name=l177
lab=rt9}
C {lab_pin.sym} 1550 750 0 0 {name=l178
lab=rt10}
C {lab_pin.sym} 1530 720 0 0 {name=l179
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 800 0 0 {name=R1_11
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 770 0 0 {name=l180
lab=rt10}
C {lab_pin.sym} 1550 830 0 0 {name=l181
lab=rt11}
C {lab_pin.sym} 1530 800 0 0 {name=l182
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 880 0 0 {name=R1_12
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 850 0 0 {name=l183
lab=rt11}
C {lab_pin.sym} 1550 910 0 0 {name=l184
lab=rt12}
C {lab_pin.sym} 1530 880 0 0 {name=l185
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 960 0 0 {name=R1_13
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 930 0 0 {name=l186
lab=rt12}
C {lab_pin.sym} 1550 990 0 0 {name=l187
lab=rt13}
C {lab_pin.sym} 1530 960 0 0 {name=l188
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 1040 0 0 {name=R1_14
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 1010 0 0 {name=l189
lab=rt13}
C {lab_pin.sym} 1550 1070 0 0 {name=l190
lab=rt14}
C {lab_pin.sym} 1530 1040 0 0 {name=l191
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 1120 0 0 {name=R1_15
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 1090 0 0 {name=l192
lab=rt14}
C {lab_pin.sym} 1550 1150 0 0 {name=l193
lab=TAP}
C {lab_pin.sym} 1530 1120 0 0 {name=l194
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 1200 0 0 {name=R2_1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 1170 0 0 {name=l195
lab=TAP}
C {lab_pin.sym} 1550 1230 0 0 {name=l196
lab=ru1}
C {lab_pin.sym} 1530 1200 0 0 {name=l197
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 1280 0 0 {name=R2_2
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 1250 0 0 {name=l198
lab=ru1}
C {lab_pin.sym} 1550 1310 0 0 {name=l199
lab=ru2}
C {lab_pin.sym} 1530 1280 0 0 {name=l200
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 1360 0 0 {name=R2_3
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 1330 0 0 {name=l201
lab=ru2}
C {lab_pin.sym} 1550 1390 0 0 {name=l202
lab=ru3}
C {lab_pin.sym} 1530 1360 0 0 {name=l203
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1550 1440 0 0 {name=R2_4
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 1410 0 0 {name=l204
lab=ru3}
C {lab_pin.sym} 1550 1470 0 0 {name=l205
lab=VSS}
C {lab_pin.sym} 1530 1440 0 0 {name=l206
lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1670 0 0 0 {name=Cc
W=25
L=25
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 0 {name=l207
lab=TAP}
C {lab_pin.sym} 1670 30 0 0 {name=l208
lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1670 200 0 0 {name=MV
L=0.15
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1690 170 0 0 {name=l209
lab=TAP}
C {lab_pin.sym} 1690 230 0 0 {name=l210
lab=VB}
C {lab_pin.sym} 1650 200 0 0 {name=l211
lab=LOOP}
C {lab_pin.sym} 1690 200 0 0 {name=l212
lab=VSS}
T {Ms1 to Ms4: Ms, one eighth of M1, four fingers of M1's 2.5 x 0.15 um.
They are four instances, as the extraction gives M1's fingers, with
the junctions of one four-finger device shared among them and the
kit's default nrd and nrs (0.14/W) that M1's extracted fingers take.
One nf 4 instance reads 7.7 to 8.6 times under M1 over the corners,
four instances 8.000 (dc run against the extracted rovfbb_cs). Drawn
in its own deep n-well with its p-well on VB.} 1800 -560 0 0 0.25 0.25 {}
T {MI, nfet_01v8 10/0.15 um on EN, passes ISENSE to X in loop mode; 2 um
let the switch limit ISENSE at ss_hot. MXO holds X at VSS in code mode
and standby, when MI is open and ISENSE is blocked.} 1800 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 0 0 0 {name=Ms1
L=0.15
W=2.5
nf=1
mult=1
ad=0.3625
as=0.54375
pd=2.79
ps=4.185
nrd=0.056
nrs=0.056
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l213
lab=SM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 0 0 0 {name=Ms2
L=0.15
W=2.5
nf=1
mult=1
ad=0.3625
as=0.54375
pd=2.79
ps=4.185
nrd=0.056
nrs=0.056
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 0 {name=l214
lab=X}
C {lab_pin.sym} 2060 30 0 0 {name=l215
lab=SM}
C {lab_pin.sym} 2020 0 0 0 {name=l216
lab=VG}
C {lab_pin.sym} 2060 0 0 0 {name=l217
lab=VB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 0 0 0 {name=Ms3
L=0.15
W=2.5
nf=1
mult=1
ad=0.3625
as=0.54375
pd=2.79
ps=4.185
nrd=0.056
nrs=0.056
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l218
lab=X}
C {lab_pin.sym} 2200 30 0 0 {name=l219
lab=SM}
C {lab_pin.sym} 2160 0 0 0 {name=l220
lab=VG}
C {lab_pin.sym} 2200 0 0 0 {name=l221
lab=VB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 0 0 0 {name=Ms4
L=0.15
W=2.5
nf=1
mult=1
ad=0.3625
as=0.54375
pd=2.79
ps=4.185
nrd=0.056
nrs=0.056
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 0 {name=l222
lab=X}
C {lab_pin.sym} 2340 30 0 0 {name=l223
lab=SM}
C {lab_pin.sym} 2300 0 0 0 {name=l224
lab=VG}
C {lab_pin.sym} 2340 0 0 0 {name=l225
lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MI
L=0.15
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 0 {name=l226
lab=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l227
lab=EN}
C {lab_pin.sym} 1920 -300 0 0 {name=l228
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -200 0 0 {name=MXO
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2060 -230 0 0 {name=l229
lab=X}
C {lab_pin.sym} 2060 -170 0 0 {name=l230
lab=VSS}
C {lab_pin.sym} 2020 -200 0 0 {name=l231
lab=ENB}
C {lab_pin.sym} 2060 -200 0 0 {name=l232
lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1920 140 0 0 {name=RS
W=20
L=13.5
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 110 0 0 {name=l233
lab=SM}
C {lab_pin.sym} 1920 170 0 0 {name=l234
lab=VSS}
T {RS: res_generic_po 20 x 13.5 um, 48.2 ohm/sq x 0.675 = 32.5 ohm, eight
times the 4.07 ohm of M1's source (Ls's 3.27 ohm, Rs1's 0.1 and
rsource_m1's 0.7). Poly moves it to 27.8 ohm at ff_cold and 39.2 ohm
at ss_hot while the coil model holds still, about 1.5 % of M1's
current. Two licon rows at each end add about 1.3 ohm an end, which
the drawing takes off the body.} 1960 190 0 0 0.25 0.25 {}
T {REF: D1 through 6 units (342 kOhm), Cf MIM 25 x 25 um (1.27 pF) to
VSS. 0.43 us, a pole at 0.37 MHz, 4.5 times under the slowest
crossover (1.65 MHz, ff_hot with 10 pF on VB), and 1 % in 2 us. The
first unit leaves D1 with about 1 fF.} 2500 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=RF1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 30 0 0 {name=l235
lab=rf1}
C {lab_pin.sym} 2580 0 0 0 {name=l236
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 80 0 0 {name=RF2
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 50 0 0 {name=l237
lab=rf1}
C {lab_pin.sym} 2600 110 0 0 {name=l238
lab=rf2}
C {lab_pin.sym} 2580 80 0 0 {name=l239
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 160 0 0 {name=RF3
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 130 0 0 {name=l240
lab=rf2}
C {lab_pin.sym} 2600 190 0 0 {name=l241
lab=rf3}
C {lab_pin.sym} 2580 160 0 0 {name=l242
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 240 0 0 {name=RF4
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 210 0 0 {name=l243
lab=rf3}
C {lab_pin.sym} 2600 270 0 0 {name=l244
lab=rf4}
C {lab_pin.sym} 2580 240 0 0 {name=l245
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 320 0 0 {name=RF5
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 290 0 0 {name=l246
lab=rf4}
C {lab_pin.sym} 2600 350 0 0 {name=l247
lab=rf5}
C {lab_pin.sym} 2580 320 0 0 {name=l248
lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 400 0 0 {name=RF6
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 370 0 0 {name=l249
lab=rf5}
C {lab_pin.sym} 2600 430 0 0 {name=l250
lab=REF}
C {lab_pin.sym} 2580 400 0 0 {name=l251
lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 480 0 0 {name=Cf
W=25
L=25
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 2720 450 0 0 {name=l252
lab=REF}
C {lab_pin.sym} 2720 510 0 0 {name=l253
lab=VSS}
T {Written by xschem/gen_sense.py; edit the generator, not this file.} 0 -700 0 0 0.4 0.4 {}
