* ----------------------------------------------------------------------
* rostank_inductor.spice  tank coil, its leads and the bank trunk
* ----------------------------------------------------------------------
* The kit has no inductor model, so the tank coil is plain L and R. The
* series loss gives Q 10 at 4.5 GHz and scales Q with frequency.
* 1.66 nH rather than the first 2.0 nH. The drawn core's bank switch and
* varactor gate nodes carry more capacitance than the schematic's estimate
* (1.78 nH), and the leads and the bank trunk below add their own
* inductance, none of which scales with the coil.

.subckt rostank_inductor tankp tankn
L1 tankp lossp 0.83n
R1 lossp lossn 4.694
L2 lossn tankn 0.83n
.ends rostank_inductor

* ----------------------------------------------------------------------
* Wire inductance and resistance
* ----------------------------------------------------------------------
* Magic extracts no inductance, so the leads and the bank trunk are
* estimated by hand for straight parallel bars (Grover, Inductance
* Calculations, the rectangular bar and parallel filaments), with l, w, t
* and d in um and L in pH:
*   self        Ls = 0.2 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l)
*   mutual      M  = 0.2 l (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l)
*   loop        L  = 2 (Ls - M), placed as Ls - M in each side
* Each side carries Ls - M uncoupled, which holds for the differential
* mode only. Mutuals between segments at right angles or in line are left
* out. Metal5 is 1.2 um thick at 0.0285 Ohm/sq (the kit's technology LEF).
* Its skin depth at 4.5 GHz is 1.39 um, and the series resistance takes
* R = rho l / (w delta (1 - exp(-t/delta))), 1.49 times its DC value.

* Coil leads outside the cell, 50 um of 4 um metal5 at a 14.4 um pitch
*   Ls 34.80 pH, M 12.05 pH, loop 45.5 pH
*   R  0.356 Ohm DC, 0.532 Ohm at 4.5 GHz each side
*   C  0.269 fF/um each side, as the core's trunks extract, half at each end
.subckt rostank_coil_leads coilp coiln tankp tankn vss
llead_p   coilp  leadp   22.75p
rlead_p   leadp  tankp   0.532
llead_n   coiln  leadn   22.75p
rlead_n   leadn  tankn   0.532
ccoil_p   coilp  vss     6.7f
ccoil_n   coiln  vss     6.7f
cedge_p   tankp  vss     6.7f
cedge_n   tankn  vss     6.7f
.ends rostank_coil_leads

* Bank trunk inside the cell, from the coil tap at the top edge to the
* bank's middle (the unit of bit 0), whose capacitance the extraction holds
*   branch   70.7 um of 4 um metal5 at 43 um     Ls 54.01  M 10.04  loop 87.9 pH
*   jog      14.3 um of 3.6 um metal5            Ls  6.75           loop 13.5 pH
*   trunk    85.6 um of 6 um metal5 at 14.4 um   Ls 63.13  M 28.02  loop 70.2 pH
*   sum      loop 171.6 pH, 85.8 pH each side
*   R        1.023 Ohm DC, 1.529 Ohm at 4.5 GHz each side
.subckt rostank_trunk tankp tankn bankp bankn
ltrunk_p  tankp  trunkp  85.8p
rtrunk_p  trunkp bankp   1.529
ltrunk_n  tankn  trunkn  85.8p
rtrunk_n  trunkn bankn   1.529
.ends rostank_trunk
