* coil_no_ends.spice  a subcircuit left open

.subckt rostank_inductor tankp tankn
L1 tankp lossp 0.89n
R1 lossp lossn 5.033
L2 lossn tankn 0.89n
