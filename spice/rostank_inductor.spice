* ----------------------------------------------------------------------
* rostank_inductor.spice  lumped differential tank inductor
* ----------------------------------------------------------------------
* The kit has no inductor model, so the tank coil is plain L and R. The
* series loss gives Q 10 at 4.5 GHz and scales Q with frequency.
* 1.78 nH rather than the first 2.0 nH: the drawn core's bank switch and
* varactor gate nodes carry more capacitance than the schematic's estimate,
* and this wiring does not scale with the inductance.

.subckt rostank_inductor tankp tankn
L1 tankp lossp 0.89n
R1 lossp lossn 5.033
L2 lossn tankn 0.89n
.ends rostank_inductor

* coil leads outside the drawn core: 50 um more of its 4 um metal5 trunks,
* 0.269 fF/um each in the extraction that judges the core
.subckt rostank_coil_leads tankp tankn vss
clead_p   tankp vss   13.4f
clead_n   tankn vss   13.4f
.ends rostank_coil_leads
