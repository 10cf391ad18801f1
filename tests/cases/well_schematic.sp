* two leaves under one top level, as xschem and the core's netlist write them
.subckt stage G D S B NW VSS
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XC1 G S sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
.ends
.subckt bias IN OUT VSS
XR1 IN OUT VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
.ends
.subckt top IN OUT VDD VDD18 VSS VB
xstage IN OUT VSS VB VDD VSS stage
xbias VDD18 IN VSS bias
.ends top
