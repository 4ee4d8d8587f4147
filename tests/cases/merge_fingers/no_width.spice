* a finger without its width
.subckt flat
X0 drain gate source vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.5 as=0.7 ps=4.5 l=0.15
.ends
