.. ----------------------------------------------------------------------
.. design_review.rst  review findings against the rostank plan
.. ----------------------------------------------------------------------

============================
rostank design review record
============================

1 Findings
==========

The plan was reviewed before any circuit was designed, by working concrete
cases through it at the worst corner with real loads. The table below keeps
each finding with its failing case, its severity, the fix taken and the run
that covers it. Estimates in the failing cases of R1 to R17 are hand
calculations from the plan, not simulations. R18 to R23 and R27 came from
the review of the first whole circuit, and their failing cases are runs of
that circuit on the schematic. R24 to R26 came from a reading of the plan's
later steps (the model, its fault and the CPU budget) against the measured
costs.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A core cross-coupled at DC on both pairs needs two stacked
       thresholds, about 1.5 to 1.6 V at ss_cold, and cannot start on 1.45 V.
     - high
     - The nfet_01v8_lvt pair is cross-coupled through MIM with its gates
       biased from an ibias mirror through res_high_po, so the core current
       is set by ibias.
     - whole (startup, function) and tune at ss_cold, code 11
   * - R2
     - The code-0 capacitance budget left out the 15 off bank units and the
       core. At an on/off ratio of 4 the off bank alone is 327 fF and code 0
       lands near 4.8 GHz.
     - high
     - Itemized code-0 budget, unit on/off ratio of at least 7, switch Q of
       at least 20 at 3.2 GHz, start-up loop gain of at least 2 at code 11.
     - tune_high at ss_cold; the bank unit run recorded in the README
   * - R3
     - Margins summed in frequency and an understated MIM spread leave the
       tuning edges short at ff_hot and ss_cold.
     - high
     - Budget kept in capacitance with f proportional to C^-1/2, typical
       targets of 5.40 and 3.20 GHz, wire-load estimate as a lower bound.
     - tune_low, tune_high and their mismatch rows
   * - R4
     - A varactor DC-coupled to the tank puts its C-V step outside 0.2 to
       1.2 V of vtune and opens gaps at low codes.
     - high
     - The varactor is coupled through MIM and biased through res_high_po,
       so the step sits inside the tuning range.
     - tune_overlap; channels
   * - R5
     - Each tuning edge was tested only at the temperature that helps it.
       Code 0 at ss and 85 C can lose channel 26 while every row passes.
     - high
     - Rows tune_low_temperature and tune_high_temperature at -40 and 85 C
       at every corner.
     - edges
   * - R6
     - With the pass device outside the Miller loop, the output pole limits
       the loop to about 97 kHz and start-up takes about 8 us.
     - high
     - The pass device sits inside the Miller loop (capacitors close on
       vreg), and the pass-gate driver slews 1 V well inside 100 ns.
     - loop (phase_margin at 0.5 and 8 mA); whole (startup, psrr)
   * - R7
     - Rejection from .ac at the balanced point sees the core as about
       75 Ohm instead of about 480 Ohm, reading 29 dB where the circuit
       gives 16 dB.
     - medium
     - Rejection is measured in the whole bench with the core oscillating,
       from one period of 1 MHz ripple on vdd through the rail's impedance.
     - whole (psrr)
   * - R8
     - Short kicked transients read frequency before vreg settles, and
       settling every point separately costs hours.
     - high
     - One settled run per corner or sample, code and vtune stepped through
       real-edged sources, a window after a dwell, vreg drift below 1 mV
       printed and enforced for every point.
     - tune, edges, channels, divide, push
   * - R9
     - A dying tank still reads a plausible frequency, a failed measure
       keeps its old value in a loop, and start-up was shown only at the
       easiest code.
     - medium
     - Every point prints its swing and counts only at half the settled
       swing or more, measures are reset on every pass, a failed measure
       voids the run, the tank is started by about 1 mV of seeded noise, and
       whole runs at code 11.
     - tune, edges, channels, divide; whole
   * - R10
     - Pushing of 6 MHz/V is a 62 ppm step, below the difference between two
       separate runs with different time steps.
     - medium
     - One run per corner with vdd stepped 50 mV by a real edge, two equal
       windows of 500 cycles, maximum step 1 ps.
     - push; tests of the frequency-step measurement on a known 62 ppm step
       in both directions
   * - R11
     - The core's sensitivity to vreg of 300 to 450 MHz/V near a varactor
       step needs more than 40 dB of line regulation.
     - medium
     - Line regulation of at least 60 dB at every corner, CML input biased
       from vreg, small input coupling capacitors.
     - push
   * - R12
     - Off bank switches had no safe bias. Biased at 1.45 V they peak at
       2.03 V, biased at 0 V they conduct in each trough.
     - medium
     - Off nodes are biased near 0.8 V from a vreg divider through
       res_high_po.
     - tune (peak switch voltages printed)
   * - R13
     - Codes 0, 4, 8 and 11 cannot separate the bank bits, and comparing the
       model at its own fit points checks the fit against itself.
     - medium
     - Fit per bit on codes 0, 1, 2, 4 and 8 at 0.2, 0.7 and 1.2 V, compare
       all 12 codes at 0.45 and 0.95 V. The planned bank fault in bit 1
       gave way to the varactor fault of R24.
     - model_agreement and model_channels at every corner
   * - R14
     - The CI estimate left out fault reruns and the drawn core.
     - medium
     - Fault and layout runs counted, bench times recorded.
     - CI time record in the README
   * - R15
     - The band-select logic holds one fixed code table. At ff_hot the
       capacitance falls by about 10 % and code 9 moves from 3378 to
       3526 MHz up to 3560 to 3715 MHz, so channel 0 is given a code that
       cannot reach it while every row passes at tt.
     - high
     - rostank_band_select takes a signed code offset per band, set by
       frequency calibration and clamped to codes 0 to 11, and its bench runs
       against the model's coefficients from all three corners.
     - logic_bench with the committed tables of tt, ss_cold and ff_hot
   * - R16
     - With pd asserted the TSPC divider keeps its state on floating nodes.
       Leakage drifts them to mid-rail within microseconds, so later stages
       conduct and out4 is undefined.
     - medium
     - rostank_tspc_div2 has a pd input that forces every dynamic node and
       out4 to a defined level.
     - prescaler power-down run recorded in the README
   * - R17
     - Three blocks with diode-connected ibias inputs share the 20 uA pin, so
       each gets about 6.7 uA and the loop bench judges the regulator at
       three times its bias.
     - medium
     - rostank_bias takes the 20 uA and gives the regulator, core and CML
       divider their own stated currents on separate ports. The loop bench
       includes it.
     - loop
   * - R18
     - A clean-clone CI run took about 22,800 CPU-seconds and 69 to 72
       minutes on 8 cores on the schematic alone, and the drawn core, the
       model, its fault and the flow add about 4,000 more, so a 2-core
       machine would miss CI's 120-minute limit.
     - high
     - CI aims at about 3 core-hours and 30 minutes on 8 cores and never
       exceeds 3.5 core-hours. Frequencies are read at 8 and 10 ps steps
       with the trapezoidal rule's error undone, the drawn core is
       simulated with its fingers merged as the schematic writes them, the
       push bench holds its setting at 2 ps, and the two configurations run
       side by side.
     - README bench table from the final CI run
   * - R19
     - The push bench read the supply step's transient. Its second window
       started 80 ns after the step, where the frequency still moves by
       hundreds of ppm, so it read 7.06 MHz/V at ss_cold. Once settled,
       the divider's input took +6.4 of the +5.6 MHz/V there, through the
       clock pair's vdd-dependent gate charge.
     - high
     - Pushing from 500-cycle windows 300 and 415 ns after the step, which
       must agree within 0.5 MHz/V, at a 2 ps step that agrees with 1 ps
       within 0.07 MHz/V. The divider's input capacitors went from 6 to
       4 um.
     - push at every corner; half-step runs at tt and ss_cold and path
       runs at ss_cold and tt recorded in the README
   * - R20
     - The tune bench's -0.69 V trough on the bank switch nodes came from
       code steps, where a newly opened unit's nodes start near 0 V.
     - low
     - The tune bench prints the switch voltages of windows where each
       unit is on or has been off for 150 ns, and the code steps apart.
     - tune at every corner
   * - R21
     - The main job loaded the kit from a fixed path and without the
       resistor and capacitor corner files, so ``make`` failed where PDK_ROOT
       pointed elsewhere and read 3898.5 MHz at code 5 and 0.7 V where the
       sign-off read 3907.8 MHz at tt.
     - medium
     - The main job and the bank unit run are benches of the configuration
       that ``make`` runs through ``signoff sim``, with the kit from PDK_ROOT
       and the sign-off's model set.
     - ``make bank-unit`` with the kit reached through another PDK_ROOT
   * - R22
     - pip refuses to install pytest into Debian's externally managed
       python3, so CI's install step fails with PATH limited to the system's
       folders.
     - medium
     - .ci/run installs python3-pytest from the distribution and runs the
       tests with Debian's python3 where the first python3 on PATH has no
       pytest.
     - .ci/run on a clean clone with an empty HOME
   * - R23
     - The leaf schematics were written by a generator and marked not to
       be edited, and the core's bias diode (0.42 x 0.15 um, about 95
       times smaller than each pair device) spread the balanced core
       current from 1.21 to 3.24 mA over 30 samples at tt.
     - medium
     - The .sch files are the sources and the fault patch edits one. The
       diode is one 4 um finger of the pair's at 150 uA.
     - the regulator fault on its .sch; a 30-sample core_current run
       recorded in the README
   * - R24
     - The planned model fault, a bank bit-1 switch tied off in the
       schematic, never reaches the extracted core that the model bench
       simulates. On the schematic its gaps (about 3584 to 3601 and 4258
       to 4287 MHz at tt) hold no channel, and the per-bit fit learns the
       smaller bit from code 2.
     - high
     - The model's fault ties the varactor's gate bias to vss, in the
       varactor's schematic and the layout script alike, and its build
       redraws and extracts the core. Every code then keeps a nearly fixed
       frequency.
     - model_channels at every corner under the fault in CI's
       ``signoff run``
   * - R25
     - Push and the model did not fit their first CPU shares. Windows on
       both sides of a settled supply step need about 0.8 us at the fine
       step that pushing needs, and the model needs 39 points, a supply
       step and a second temperature, about 1.3 us.
     - medium
     - Shares re-split (push 1,100 s, model 400 s a run, the model's fault
       reruns counted) within 3 core-hours, never over 3.5.
     - README bench table from the final CI run
   * - R26
     - The logic bench needs the coefficients of all three corners, which
       no CI run hands it, because benches share no results.
     - medium
     - Coefficient tables per corner are committed with their generator,
       and the model bench prints how far its fresh fit lies from the
       committed table of its corner, held by the project's row
       model_table.
     - logic_bench; model_table at every corner
   * - R27
     - span_high ran at each corner's own temperature only, while the high
       edge is about 140 MHz lower at ss and 85 C than at ss_cold.
     - medium
     - span_high runs at -40 and 85 C at every corner.
     - span in signoff/rostank_vco.toml

2 Review of the built IP
========================

Once every row of the specification was met, the built IP was reviewed
again: its schematics, layout script, extraction, model, logic and benches
were read, and short runs outside CI made each failing case below. R28 to
R36 are faults that no row read, and R37 to R41 came from a reading of the
plan for fixing them against the measured costs. R42 was found later, at a
crossing that the corner runs had left out, and R43 in R42's mend. The table keeps each
finding as for section 1. Figures in the Fix column come from design runs
of the named benches with the drawn core extracted, unless they name a CI
run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - The core's 2.3 mA reached the pairs through about 290 um of 0.6 um
       metal4 and 0.6 to 0.8 um metal2 with single via stacks, about 34 Ohm
       out and 37 Ohm back by hand, with no local vreg decoupling.
     - high
     - vreg and vss leave the top edge as 5.6 um metal4 rails with via
       arrays (26 via3 and 42 to 72 via2 cuts), sized for 4 mA with an
       electromigration margin of at least 2 from the kit's technology LEF,
       for 1.8 and 2.3 mV of drop. Two MOS capacitors, 2.64 pF together, decouple
       vreg beside the pairs.
     - the arithmetic beside each rail in layout/rostank_vco.tcl and its
       sum in the README's section 5.4; DRC and LVS of rostank_vco
   * - R29
     - Only the nfet pair's ring reached vss. The switches, drivers, bias
       diode and resistor wells floated in metal about 200 um from a tied
       tap.
     - high
     - Every device's ring is wired to vss or vreg, and the script writes
       no GDS while a MOS device lacks its tie. A tied p+ guard ring runs
       round the cell. The poly resistors are drawn without rings, which
       res_high_po does not need.
     - DRC and LVS of rostank_vco; the tie check in the layout script
   * - R30
     - Every bank unit was drawn the same way round, so tankp carried about
       50 fF more than tankn at code 0.
     - medium
     - The switches alternate in orientation within each bit, and the
       pairs' straps and gate buses were rearranged. `make extract` prints
       the capacitance of each tank side and of the nodes behind its MIM
       capacitors, and fails above 1 %. The sides differ by 0.03 %, the
       nodes behind them by 0.20 %.
     - scripts/tank_balance.py in `make extract`, with its tests
   * - R31
     - No netlist held the leads' and trunk's inductance, about 50 pH in
       series with the coil and up to 165 um of trunk behind the bank.
     - high
     - Grover's bar formulas give 33.8 pH of loop and 0.18 Ohm a side for
       12 um leads, and 130 pH with 0.52 Ohm a side for the bank's own
       trunk, strapped in metal4 under metal5 (rostank_coil_leads and
       rostank_trunk). The estimate first stopped the core at code 11, ss
       and 85 C, so the trunk was widened and strapped and the core's bias
       went from 150 to 210 uA, which brought the swing there from 0.38 to
       1.05 V peak to peak. The coil went to 1.66 nH, and the tightest
       tuning margin is 3.1 %. The frequency benches now judge each point
       against the largest settled swing.
     - tune, edges, span and the core current bench with the estimate in
       place
   * - R32
     - Power-down entry drove pb of the bias block to 2.18 V at ff_hot, and
       no bench entered power-down from oscillation.
     - high
     - The bias block's power-down edges into power-down are slow, its
       cascode switch is removed, and its mirror nodes are held at vss in
       power-down. The pdentry bench enters and leaves power-down from
       oscillation and prints the worst device's excess over the pins'
       supply. The rows are not met: at release the pass device sees 54 to
       99 mV beyond the supply for about 2 ns, as the falling pass gate
       pulls vreg below vss through the inner Miller capacitor. Eleven
       attempts are recorded in Design failures, section 14.
     - device_stress and device_stress_cold_high_supply
   * - R33
     - The loop bench left the input device's gate off its break point, so
       it overstated the phase margin by about 10 degrees.
     - medium
     - Middlebrook's double injection with the gate on the tap. With the
       drawn core's decoupling the gain margin at ff_hot and 0.5 mA fell to
       9.2 dB, so the outer Miller capacitor went from three units to five:
       phase margin 74.5 to 76.3 degrees, gain margin 13.6 to 19.1 dB.
       The datasheet gives a load step of 0.5 to 8 mA.
     - loop (phase_margin, gain_margin); loadstep
   * - R34
     - Rejection was read at 1 MHz only, and vreg follows vdd at -0.8 dB at
       30 MHz.
     - high
     - The whole bench reads 10 and 30 MHz ripple with the core
       oscillating. The rows psrr_10mhz and psrr_30mhz are not met
       (9.2 to 11.2 dB at 10 MHz and about 0 dB at 30 MHz in the CI run
       of commit 378d953). Three regulator redesigns with 330 pF of MOS
       decoupling were tried, and the first met both rows but moved vreg
       2.25 mV for a 50 mV supply step, about 14 MHz/V of pushing, so none
       was kept (Design failures, section 14). The vregsens bench gives
       -305.6 MHz/V at tt.
     - whole (psrr_10mhz, psrr_30mhz), pending with the attempts
   * - R35
     - The model's supply term was read 50 ns after a tuning step, and its
       temperature term was one ratio for every code.
     - medium
     - The temperature term moves the fixed, bank and varactor
       capacitances and the swing, fitted on six points at the far
       temperature, and the nominal fit holds code 11 at 0.2 V. The supply term is the push bench's settled pushing,
       installed by `make model-tables`.
     - model_temperature and model_supply at every corner
   * - R36
     - The band-select logic's offsets come from a calibration that the IP
       does not hold.
     - medium
     - Not built yet. A calibration mode that counts a divided VCO clock
       against the 6 MHz reference and writes the offsets is planned.
     - not yet covered
   * - R37
     - The fixes as first written would take CI to about 4.6 core-hours.
     - high
     - The model's fault moved to the model_temperature bench (five
       points, about 70 s a run instead of about 380), and the supply term
       to the push bench.
     - README bench table from the final CI run
   * - R38
     - A 0.5 % row cannot see the model's supply term, because the whole
       supply range moves the frequency by under 0.02 %.
     - medium
     - The push bench runs the committed table's model at its own setting
       in Icarus and prints both pushings. model_supply holds them within
       0.5 MHz/V.
     - push (model_supply) at every corner
   * - R39
     - An absolute stress limit of 1.98 V would pass or fail on the
       solver's tolerance at ff_hot.
     - medium
     - device_stress is the excess over the pins' vdd less vss at each
       instant, at most 50 mV.
     - device_stress at every corner
   * - R40
     - The loop bench's vreg load would stay at 2 pF as decoupling grew.
     - medium
     - The loop bench loads vreg with the extracted rostank_vco, its
       decoupling included, and a current sink.
     - loop at every corner
   * - R41
     - Rails sized for 3 mA would be redrawn for the highest current
       setting.
     - medium
     - The rails are sized for 4 mA. With the core at 210 uA of bias the
       balanced core current is at most 3.46 mA (fast transistors, high R
       and C).
     - the layout script's arithmetic
   * - R42
     - Rejection at 1 MHz was 19.998 dB at slow transistors, 85 C and
       1.98 V, a crossing that no run covered.
     - medium
     - Input pair at W/L 20 and pbias held to ground; the bench reads the
       second ripple period.
     - psrr_temperature, psrr_slow_hot_high_supply
   * - R43
     - R42's pbias kick lifted pbias past vdd at power-down entry:
       device_stress 142.9 mV at ff_hot.
     - medium
     - The kick capacitor's plate has its own driver, which falls fast
       and rises slowly.
     - device_stress at every corner
