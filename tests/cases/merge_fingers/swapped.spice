* two fingers of unequal junctions, the second drawn with drain and source swapped
.subckt flat
X0 drain gate source vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.5 as=0.7 ps=4.5 w=4 l=0.15
X1 source gate drain vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.6 ps=3.5
+ w=4 l=0.15
X2 drain vss sky130_fd_pr__cap_mim_m3_1 l=8.8 w=8.8
C0 drain gate 1.5f
.ends
