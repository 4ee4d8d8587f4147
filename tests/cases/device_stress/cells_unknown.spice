* cells of the device stress case with an element the measurement does not know
.subckt block vdd vss in out
xinner vdd vss in mid inner
q1 out mid vss npn
.ends
.subckt inner vdd vss a y
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends
