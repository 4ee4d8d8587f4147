* the source is not drawn
.subckt flat
X0 drain gate other vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.5 as=0.7 ps=4.5 w=4 l=0.15
.ends
