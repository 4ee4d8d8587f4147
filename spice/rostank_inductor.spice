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

* Coil leads outside the cell, 50 um of 12 um metal5 with 10.4 um between
* them (a 22.4 um pitch), each forking at the cell's edge onto its tank and
* bank pins. Leads as narrow as the trunks (4 um) would give 45.5 pH and
* 0.53 Ohm a side, and that loss stopped the core at code 11, ss and 85 C.
*   Ls 25.84 pH, M 8.95 pH, loop 33.8 pH
*   R  0.119 Ohm DC, 0.177 Ohm at 4.5 GHz each side
*   C  7.7 fF each side over field, from the kit's metal5 figures in
*      Magic (6.32 aF/um2, 38.85 aF/um of edge), half at each end
.subckt rostank_coil_leads coilp coiln tankp tankn vss
llead_p   coilp  leadp   16.89p
rlead_p   leadp  tankp   0.177
llead_n   coiln  leadn   16.89p
rlead_n   leadn  tankn   0.177
ccoil_p   coilp  vss     3.85f
ccoil_n   coiln  vss     3.85f
cedge_p   tankp  vss     3.85f
cedge_n   tankn  vss     3.85f
.ends rostank_coil_leads

* Bank trunk inside the cell, from the coil tap at the top edge to the
* bank's middle (the unit of bit 0), whose capacitance the extraction
* holds. Along the bank the trunk is 12 um of metal5 over 9 um of metal4
* (0.047 Ohm/sq and 0.8 um thick in the kit's technology LEF, skin factor
* 1.30 at 4.5 GHz), joined by a via4 bar in every gap between units. The pair counts as one bar 2.61 um
* thick, from the bottom of metal4 to the top of metal5 in the kit's Magic
* technology file, and its resistance as the two layers in parallel.
*   branch   73.1 um of 12 um metal5 at 51 um    Ls 43.06  M  9.29  loop 67.5 pH
*   jog      16.3 um of 10 um metal5             Ls  5.61           loop 11.2 pH
*   trunk    82.4 um of 12 um metal5 and 9 um
*            metal4 at 18.4 um                   Ls 48.82  M 23.13  loop 51.4 pH
*   sum      loop 130.1 pH, 65.1 pH each side
*   R        branch 0.259, jog 0.069, trunk 0.192 Ohm at 4.5 GHz,
*            0.355 Ohm DC and 0.521 Ohm at 4.5 GHz each side
* The first trunk, 8 um of metal5 alone with a 6 um branch, gave 77.1 pH
* and 1.066 Ohm a side, and its loss nearly stopped the core at code 11.
.subckt rostank_trunk tankp tankn bankp bankn
ltrunk_p  tankp  trunkp  65.1p
rtrunk_p  trunkp bankp   0.521
ltrunk_n  tankn  trunkn  65.1p
rtrunk_n  trunkn bankn   0.521
.ends rostank_trunk
