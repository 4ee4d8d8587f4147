* coil_garbled.spice  a value that is not a number

.subckt rostank_inductor tankp tankn
L1 tankp lossp O.89n
R1 lossp lossn 5.033
L2 lossn tankn 0.89n
.ends rostank_inductor
