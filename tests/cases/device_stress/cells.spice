* cells of the device stress case
.subckt block vdd vss in out
xinner vdd vss in mid inner
XMOUT out mid vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt inner vdd vss a y
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC1 y k sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 k vss vss sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
.ends
