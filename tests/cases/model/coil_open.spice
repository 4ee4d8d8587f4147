* coil_open.spice  no inductor between the coil's ports

.subckt rostank_inductor tankp tankn
L1 tankp mid 0.89n
C1 mid tankn 1p
.ends rostank_inductor
