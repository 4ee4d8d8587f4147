* coil_mutual.spice  coupled halves, whose inductance is not the sum

.subckt rostank_inductor tankp tankn
L1 tankp mid 0.6n
L2 mid tankn 0.6n
K1 L1 L2 0.4
.ends rostank_inductor
