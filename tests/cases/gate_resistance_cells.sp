* extracted cells for the device resistance tests
.subckt rovfbb_core RFIN S1 D1 S2 D2 RFOUT VDD VDD18 VSS IREF B2 B1 B0
X0 D1 RFIN S1 vb sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=2.5 l=0.15
X1 S1 RFIN D1 vb sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=2.5 l=0.15
X2 D1 RFIN S1 vb sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=2.5 l=0.15
X3 D2 g2 S2 vb sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=2.5 l=0.15
X4 S2 g2 D2 vb sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=2.5 l=0.15
X5 IREF IREF xmirror_n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=2.5 l=0.15
X6 D1 S2 sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
X7 D2 RFOUT sky130_fd_pr__cap_mim_m3_1 l=13.75 w=13.75
X8 g2 VSS sky130_fd_pr__cap_mim_m3_1 l=28.8 w=28.8
C0 RFIN VSS 12f
.ends

.subckt rovfbb_cs G D S B NW VSS
X0 D G S B sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=2.5 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=2.5 l=0.15
X2 G S sky130_fd_pr__cap_mim_m3_1 l=7.8 w=7.8
.ends
