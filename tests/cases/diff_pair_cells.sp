* schematic pair leaves and the differential core for the device resistance tests
.subckt rovfbb_cs2 GP GN DP DN SP SN B NW VSS
XM1P DP GP SP B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=32 ad=0.4 as=0.4 pd=3 ps=3
XM1N DN GN SN B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=32 ad=0.4 as=0.4 pd=3 ps=3
XCexP GP SP sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 MF=1 m=1
XCexN GN SN sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 MF=1 m=1
.ends
.subckt rovfbb_cg2 D1P D1N S2P S2N G DP DN B NW VSS
XM2P DP G S2P B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=24 ad=0.4 as=0.4 pd=3 ps=3
XM2N DN G S2N B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=24 ad=0.4 as=0.4 pd=3 ps=3
XC4P1 D1P S2P sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
XC4P2 D1P S2P sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
XC4N1 D1N S2N sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
XCdP DP VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
.ends
.subckt rovfbb_diff_core RFINP RFINN D2P D2N RFOUTP RFOUTN VSS
xcoutp D2P RFOUTP sky130_fd_pr__cap_mim_m3_1 W=17 L=17
xcoutn D2N RFOUTN sky130_fd_pr__cap_mim_m3_1 W=17 L=17
.ends
