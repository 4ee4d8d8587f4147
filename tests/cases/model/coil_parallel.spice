* coil_parallel.spice  two 3.56 nH halves in parallel, 1.78 nH

.subckt rostank_inductor tankp tankn
la tankp tankn 3.56n
lb tankp tankn 3.56n
.ends rostank_inductor
