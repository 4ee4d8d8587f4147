* fingers of two lengths on the same nets stay apart
.subckt flat
X0 drain gate source vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.5 as=0.7 ps=4.5 w=4 l=0.15
X1 drain gate source vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.5 as=0.7 ps=4.5 w=4 l=0.5
.ends
