* ----------------------------------------------------------------------
* rostank_inductor.spice  lumped differential tank inductor
* ----------------------------------------------------------------------
* The kit has no inductor model, so the tank coil is plain L and R. The
* series loss gives Q 10 at 4.5 GHz and scales Q with frequency.

.subckt rostank_inductor tankp tankn
L1 tankp lossp 1n
R1 lossp lossn 5.655
L2 lossn tankn 1n
.ends rostank_inductor
