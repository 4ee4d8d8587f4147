* two-port cell with one pair of fingers
.subckt pair drain gate source vss
XM1 drain gate source vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1 as=1 pd=8 ps=8
.ends
