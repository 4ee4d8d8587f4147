* coil_expression.spice  an inductance given as an expression

.param lcoil = 0.89n
.subckt rostank_inductor tankp tankn
L1 tankp lossp {lcoil}
R1 lossp lossn 5.033
L2 lossn tankn {lcoil}
.ends rostank_inductor
