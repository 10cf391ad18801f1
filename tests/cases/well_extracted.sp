* hand-written in the form of Magic's hierarchical ext2spice output for the top level of well_schematic.sp

.subckt sky130_fd_pr__nfet_01v8_lvt_ABCDEF a_n33_n250# a_15_n338# a_n125_n250# a_63_n250#
X0 a_n33_n250# a_15_n338# a_n125_n250# a_63_n250# sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
.ends

.subckt stage G D S B NW VSS
Xdevice S G D B sky130_fd_pr__nfet_01v8_lvt_ABCDEF
Xcap G S sky130_fd_pr__cap_mim_m3_1_GHIJKL
.ends

.subckt bias IN OUT VSS
X0 IN OUT VSS sky130_fd_pr__res_high_po_0p35 l=20
.ends

.subckt top IN OUT VDD VDD18 VSS VB
Xbias_0 VDD18 IN VSS bias
Xstage_0 IN OUT VSS VB VDD VSS
+ stage
.ends
