* one finger, three equal MIM units in parallel, one turned round, and poly resistor units
.subckt flat
X0 drain gate source vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.3 ps=2.5 w=1 l=0.5
X1 drain vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 drain vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 vss drain sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 drain vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 drain vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 gate source vss sky130_fd_pr__res_high_po_0p35 l=40
X7 source gate vss sky130_fd_pr__res_high_po_0p35 l=40
X8 gate source vss sky130_fd_pr__res_high_po_0p35 l=20
.ends
