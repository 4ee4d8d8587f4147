* a MIM unit that already carries a multiplier
.subckt flat
X0 drain gate source vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.3 ps=2.5 w=1 l=0.5
X1 drain vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30 m=2
.ends
