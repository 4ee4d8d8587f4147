<!-- ---------------------------------------------------------------------
     failures.md  design failures met on rostank, with cause and fix
     --------------------------------------------------------------------- -->

# Design failures

Each entry gives what failed, its cause and its fix. Figures come from the
schematic unless an entry says otherwise.

## 1 Regulator

| What failed | Cause | Fix |
|---|---|---|
| Rejection at 1 MHz stuck at 18.8 dB (.ac, tt, 3 mA sink load) | The first sizing crossed unity loop gain at 9 MHz, and rejection at 1 MHz follows the loop gain there. Capacitance from the pass gate or the first-stage output to vdd, and a tripled output capacitor, changed nothing. | Smaller outer Miller and output capacitors, 120 uA instead of 40 uA in the second stage and L 0.5 in its mirrors. Unity gain moved to 22 MHz and rejection to 27 dB. |
| Operating point out of regulation after netlisting | Devices placed on top of each other put net labels on shared coordinates, and xschem joins pins that share a coordinate. | Every device gets its own place in the schematic. |
| Phase margin read as 50 to 75 degrees while a peak above 0 dB sat near 100 MHz at 0.5 mA | The loop bench took the first 0 dB crossing. An under-damped inner pole pair (inner Miller capacitor 0.45 pF) raised the gain above 0 dB again. | The loop bench takes the last 0 dB crossing and prints the gain margin. The inner Miller capacitor went back to about 0.8 pF and the output capacitor to about 5.5 pF, raising the worst gain margin from 3.7 to 6.1 dB. |
| Bias outputs moved 2 to 3 %/V with vdd | The nfet mirror feeding the pfet reference had its drain moving with vdd and was only weakly saturated, because pfet_01v8 needs 1.2 to 1.4 V of source-gate voltage here. | Wide nfet cascodes gated from the input diode and wider pfet units, giving 0.6 %/V. |

## 2 Oscillator core, bank and varactor

| What failed | Cause | Fix |
|---|---|---|
| Code 11 at 3.30 GHz against the 3.20 GHz target (tt) | Bank unit and varactor too small | Unit MIM from 8.4 to 8.8 um, varactor width from 80 to 120 um, varactor coupling MIM from 27 to 32 um |
| Small-signal loop gain 1.30 at code 11, tt | Pair current too low for the 4.5 mS tank at 3.1 GHz | nfet pair widened from 24 to 40 um, giving 2.16 at ss_cold |
| Code 0 fell to 5.09 GHz with a wider core (nfet 48 um, pfet 140 um) | The pfet width dominates the core's capacitance (179 fF) | pfet pair back to 80 um |
| Bank bias vmid sagged to 0.55 V for more than 40 ns after code 7 to 8 | A 40 uA divider with 1.8 pF cannot supply the 2 pC drawn by newly off units | Divider at 100 uA with 3.3 pF; still slower than a 50 ns point, so the bias network was reworked |
| Frequency drifted 2 % between 250 and 570 ns after power-down release (whole IP, tt, code 5) | The varactor gate bias (Thevenin 19.5 kOhm into 5 pF of coupling MIM) settles with a 130 ns time constant | Varactor bias network made faster |
| Off switch nodes average 0.1 V (tt) to 0.24 V (ss_cold) above vmid while oscillating | Not isolated; a four times wider pull-up and 200 fF on the bias node changed nothing | Open, peak switch voltages printed by the tune bench |
| First corner runs gave typical MIM and poly resistors | The rescap files after the combined library do not move them; the library reads parameters_res_* and parameters_cap_* | Corner runs take those parameter files, as the sign-off decks do |
| Balanced core current spread from 1.21 to 3.24 mA (sigma 19.5 %) over 30 mismatch samples at tt (core_current bench, schematic) | The 0.42 x 0.15 um bias diode has about 22 mV of threshold mismatch, and each pair device is about 95 times its width. | The diode is one 4 um finger of the pair's and carries 150 uA, so each pair device is ten times it. The spread is 1.85 to 2.54 mA (sigma 6.5 %). |
| 11 mirror units (110 uA) into the new diode gave only 1.74 mA balanced at tt | The narrow diode had mirrored 1.24 times its width ratio through short-channel effects, and the 4 um diode mirrors 0.77 times it. | 15 units (150 uA), giving 2.32 mA. |
| Start-up at ss_cold slowed to 172 ns and vreg took 164 ns to reach 98 % after the larger mirror | pb drives about 3.3 times more gate, so the 24 um pb kick capacitor moved it too little at release. | pb kick at 44 um: pb settles in 31 ns, vreg in 83 ns, start-up in 94 ns. A 48 um kick gave 75 ns, but pb undershot by 0.2 V at ff_hot. |
| Small-signal loop gain at code 11 and 0.2 V measured 1.64 at ss_cold and 1.40 with fast transistors and high capacitors, against the plan's aim of 2 (core_current bench) | The label beside the pair carried a hand estimate of 2.2. The gain rises only weakly with current (1.83 at 3.0 mA balanced). | Open. Start-up is met at every corner and crossing (26 to 100 ns), and the labels carry the measured figure. |

## 3 Prescaler

| What failed | Cause | Fix |
|---|---|---|
| Divider sat in its balanced state at 3.2 GHz with 0.25 V drive | Symmetric latches with too little hold-pair gain are bistable: a 0.5 fC kick died away | Hold pairs widened from 6 to 10 um; it now starts from power-down release with no kick |
| Early measurement windows read nonsense | 20 uA charges about 0.4 pF of tail-mirror gates, 15 to 20 ns after power-down release | Every bench settles the prescaler for at least 30 ns |
| Divider input capacitance moved 1.9 fF/V with vdd (about 8 MHz/V of pushing) | With the clock gates at 1.15 V the clock pair's drain, which follows vdd, ran near triode | Clock bias lowered to 0.95 V and the track pair widened to 12 um, giving 0.37 fF/V |
| ngspice stopped with a fatal model error at ff, 85 C | nfet_01v8_lvt reports Pclm below zero for W 4 nf 2 and W 5 nf 4 | Converter pair at nf 1 |
| Converter drew 158 uA in power-down | The pull-down on the amplifier output closed a path from vdd through the mirror and input pair | pfets driven from inverted pd pull both mirror nodes to vdd |
| Converter gave no clock at ff, -40 C, 1.98 V above 4.99 GHz with 0.25 V drive | DC-coupled at the CML common mode (about 1.7 V), its tail sat high and its output could not fall below the inverter threshold | Inputs AC-coupled and biased at about 1.1 V; worst /4 error 0.0022 % |

## 4 Settling and start-up of the whole IP

| What failed | Cause | Fix |
|---|---|---|
| Varactor gate bias settled with a 130 ns time constant, and the frequency drifted 2 % after the benches' settle | A 19.5 kOhm divider charged the 2.6 pF varp and varn nodes through 6.9 kOhm | Divider at 1.4 kOhm Thevenin (150 uA), series resistors 2.95 kOhm, gate decoupling cut to 0.2 pF; code 0 tank loss rose by about 7 % |
| vmid recovered slowly after bits turn off | The nfet pull-up to vmid, gated at vreg, only passes 0.7 to 0.8 V in weak inversion and cannot sink current; a large vmid capacitor deepened the recovery | A pfet beside it makes a transmission gate, divider at 2 kOhm Thevenin, vmid capacitor 0.2 pF, vmid lowered to 0.70 V (which also brought the off-node peak from 1.57 to 1.41 V) |
| The regulator and bias took 185 ns to bring vreg up at tt (whole IP) | 10 to 20 uA charged about 2 pF of pfet mirror gates, 1.3 pF on ibias, 0.9 pF on the pull-up bias, the core's 0.8 pF bias decoupling, and moved the first stage's output from vdd through the Miller capacitor | The first stage's output is parked at vss, a drain switch lets the second stage start at once, and MIM kick capacitors from the power-down inverters move each slow bias node near its working level; vreg settles in 38 ns at tt and 66 ns at ss_cold |
| Kick capacitors on the first stage's output and on the regulator's bias cost 1.6 dB of rejection | They tied a high-impedance node to a vss-referenced one | Removed; the node is parked at vss instead |
| A switch in the second stage's source cut line regulation from 69 to 63.8 dB | Its on-resistance moves with vdd | Switch moved to the drain |
| vreg overshot by 154 mV at ff_hot once the first stage was parked at vss | The pull-up bias still sat at vdd at release | A kick capacitor from pd on the pull-up bias |
| A source follower to pre-charge the core's bias stalled near 0.3 V | Its threshold | Replaced by a kick capacitor |
| tune and whole stopped with a timestep too small at exactly 750 ns and 1.11 us | The seeded tank noise stepped on whole nanoseconds, where the code and ripple PWL breakpoints also fall | The noise steps are offset by 0.37 ns from the PWL grid |

## 5 Benches

| What failed | Cause | Fix |
|---|---|---|
| The phase noise bench read no noise density | After .noise the current plot is the integrated one, and the spectrum's plot number depends on how many analyses ran before | The density is taken from the integrated noise over a band of 1e-4 of the frequency, which is the current plot |
| The phase noise search loop never ended | The loop counter shared its name with the schedule's own counter | The search counts with its own name |
| push, channels and whole stopped at their time limit when up to 15 runs shared the 8 cores | A whole-IP nanosecond costs 0.4 to 0.7 s on one core and more under load; the 1 ps steps of the push bench cost about four times that | Shorter schedules and longer bench time limits in the configuration |
| A tune run with 25 ns points read the 0.2 V leg up to 0.13 % low at tt against 40 ns points, while every point passed its drift checks | A unit that turns off holds the frequency low while its nodes charge to the off bias through 41 kOhm, with a time constant near 30 ns (ss_cold); 11 units turned off at once read 2.4 % low after 20 ns and 0.04 % low after 160 ns. The window's 0.1 % drift check is too coarse to see this tail. The 40 ns points of the first tune bench read the 0.2 V leg up to 0.18 % low at ss_cold against 200 ns points, which widened the overlap. | After one 170 ns point at code 0, the tune bench climbs the codes at 0.2 V, so that few units turn off there, and descends at 1.2 V, where a low reading narrows the overlap. Points last 30 ns, plus 2 ns for every unit turned off and 60 ns per volt of tuning step (benches/dwell.inc). At ss_cold the 0.2 V leg agrees with 200 ns points within 0.075 %, and the 1.2 V leg reads up to 0.30 % low. The edges bench gives its step to code 0 about 170 ns. |
| The bank's unit bias resistors were labelled with a 9 ns settling time | The figure did not come from a step run | Labels corrected to about 30 ns, from the step runs above |
| `make` read 3898.5 MHz at code 5 and 0.7 V where the sign-off read 3907.8 MHz at tt | The main deck loaded the kit from a fixed path without the resistor and capacitor corner files | The main job and the bank unit run are benches of the configuration, run with `signoff sim`, so they take the kit from PDK_ROOT with the sign-off's models |
| CI's pytest install failed with Debian's own python3 | pip refuses to install into an externally managed python3 | .ci/run installs the distribution's python3-pytest and runs the tests with that python3 where the first python3 on PATH has no pytest |
| The divide bench printed no figure at ss_cold after the core bias change, and at ss_cold with 1.98 V before it | Its 60 ns point after the step from code 11 to code 0 turns 11 units off, and the frequency drifted 0.104 % within the window against the bench's 0.1 % check. Larger core decoupling or more core current moved it the wrong way. | The point lasts 80 ns. The case is kept as the rows divide2_cold_high_supply and divide4_cold_high_supply. |
| The first core_current runs failed | The sign-off supplies only the cells that a deck instantiates, and ngspice names a subcircuit's source branches v.xdut.NAME#branch. | The deck includes the core's netlist itself and saves those vectors. |
| A push bench that left the converter and TSPC divider out of its fine run stopped with "Undefined parameter [rrdl]" | Any .if in the deck breaks the kit's parameters in ngspice, and includes are expanded before .if, so a duplicate .subckt in the unused branch is fatal too. | The whole IP runs in both of the push bench's transients, about 21 % more CPU at 1 ps. |
| A push run with 10 ns waits after the step printed no pushing | Its two windows after the step disagreed by more than 0.5 MHz/V, as the bench requires. | The windows start 300 and 415 ns after the step. |
| The first no-step runs of the push bench had no step | An expression inside an alter of a PWL list is not evaluated. | The list is built from plain vectors. These runs were kept as drift runs. |
| The settled off-node trough of the bank switches read -0.02 to +0.02 V | Every point's window counted as settled, including points 30 ns after a unit turned off, while its nodes still charge to their bias. | A unit's window counts once it has been on or off for 150 ns. The trough then reads 0.10 to 0.15 V. |
| The tune bench's run was void on the extracted core | It probed the bank's nodes as xdut.xvco.xbank.sp0_0, and the sign-off renames probes into an extracted cell only where they start at that cell's own instance. | The frequency benches place the VCO at the deck's top level on the other blocks' inner nets, and the tune bench probes xvco.xbank.sp0_0. |
| The tune bench printed no range in one of its 10 mismatch samples (tt sample 8, extracted core, CI run) | ngspice read the first rise of one window at the window's start itself, 2e-22 s before the start as the bench holds it, so the window failed its own check and the point did not count. | Every count starts at the second rise (window.inc, ratio.inc and the phase noise swing). A rerun of that sample with the CI's deck showed the same reading. |

## 6 Supply rejection

| What failed | Cause | Fix |
|---|---|---|
| Pushing of 7.06 MHz/V at ss_cold against at most 6 MHz/V (3.32 MHz/V at tt), push bench on the schematic | The bench's second window started 80 ns after the supply step, where the frequency still moves by hundreds of ppm. Settled, ss_cold read +5.57 MHz/V, and a run with the divider's supply held fixed took +6.43 MHz/V of it, through its clock pair's vdd-dependent gate charge seen through the input capacitors. The regulator and the bias block took -0.39 and -0.32 MHz/V. | The push bench reads two windows 300 and 415 ns after the step. The divider's input capacitors went from 6 x 6 to 4 x 4 um, and pushing fell to 0.45, 0.66 and 0.06 MHz/V at tt, ss_cold and ff_hot (schematic). |

## 7 Drawn core

| What failed | Cause | Fix |
|---|---|---|
| LVS saw res_generic_po where the schematic has res_high_po | Magic's DRC run leaves its own output style selected, which drops the resistor implant from the GDS. | The layout script writes the GDS before its optional DRC run. |
| via4 on the MIM top plates refused by DRC | The top plate is a contact over the whole plate. | A metal4 tongue leaves each plate past its edge, and the via4 land there. |
| via2 and metal3 too close to the MIM capacitors (bank straps, core gate buses, varactor resistors, the core's decoupling and the gate-bias capacitor) | MIM spacing rules | via2 moved onto widened plate margins, metal3 drawn into the plate at its full width, the decoupling capacitor moved out and the gate-bias stack lowered. |
| Metal1 area too small on single-finger devices | The generator leaves an unused lower gate contact. | A metal1 patch on it. |
| N-well spacing between the bank drivers' pfets | Each generated device has its own well. | One well per driver row. |
| Metal3 and metal5 area and spacing errors at vias and driver tracks | Pads and tracks drawn too tight | Larger pads, 0.85 um track pitch, one metal5 box per coupling capacitor. |
| The 32 um varactor coupling capacitor was drawn at 30 um | The generator stops at 30 um unless told otherwise. | wmax and lmax set to 32. |
| LVS refused the drawn core's schematic | The estimated wire loads were ideal capacitors inside rostank_vco. | The estimates left the cell, and only the coil's leads stay in the level above. |
| tune_high and span_high missed on the extracted core, 4830.9 MHz at ss_cold and 85 C against at least 4990 (span bench, 2.0 nH) | The tank's own wiring extracted to about 70 fF a side, under the old estimate, but each bank switch node carries 14.5 fF (6.1 fF across the switch inside the generated device) and the varactor's gate node 40 fF, which no estimate held. Through the off units this adds about 200 fF a side at code 0. | The coil is 1.78 nH instead of 2.0 nH, as the plan foresees when the budget does not close, since this wiring does not scale with the inductance. Edges on the extracted core then gave 5127.3 MHz at ss_cold and 85 C and 3330.7 MHz at ff_hot and 85 C. |
| Benches on the extracted core took about twice the schematic's time (tune 587 s against 275 s at tt, span 127 s against 60 s) | Magic writes every finger as its own device, about 190 transistors against the schematic's 50. | The project's extraction merges parallel fingers into one device with its width, junctions and finger count, as the schematic writes them. span ran in 68 s and read 4878.4 MHz against 4876.5 MHz from Magic's own netlist. |


## 8 Power-down

| What failed | Cause | Fix |
|---|---|---|
| The IP drew 32.8 uA from vdd in power-down at ff_hot (powerdown bench, extracted core) | The regulator's 800 um pass device at L 0.15 leaked 31.6 uA below threshold, with its gate at vdd and vreg held at vss by the discharge switch. A single such device leaks 35 uA at ff, 85 C and 1.98 V, and 0.11 uA at L 0.18. | The pass device is 960 um at L 0.18, with the same W/L. The loop's gain margin at 0.5 mA and ff_hot fell from 5.6 to 3.6 dB, and its phase margin stayed near 76 degrees. |
| 0.47 uA of the remaining 1.54 uA at ff_hot flowed in the regulator's pass-gate pull-down units | The switch that opens the second stage in power-down leaks 62 nA into the mirror node, and six mirror units copy it onto the pass gate, which is pulled to vdd. | A 0.5 um nfet holds the mirror node at vss in power-down. The current at ff_hot is 1.16 uA, of which about 0.8 uA is minimum-length logic in the TSPC divider, the converter and the bias block. |
| The powerdown bench's figure at ss_cold was refused as lacking its unit's prefix | The leakage there is 0.00017 uA. | The bench lists ip_current_ua in as_printed. |

## 9 Real-number model

| What failed | Cause | Fix |
|---|---|---|
| A tanh varactor with one width for every code missed by 0.44 % at tt and 0.55 % at ss_cold (channels bench runs of the extracted core, all 12 codes at five tuning voltages) | The varactor's step is averaged over the swing on its gate, and the swing falls by a third from code 0 to code 11. | The step's width is 0.34 times the tank swing, from a sharp step averaged over a sine at the gate's share of the swing. |
| A fit of the width and the swing terms gave errors of 0.6 to 2 % | Three tuning voltages cannot tell the step's width from its span. | The width factor is derived, and only the span's and centre's slopes against the swing are fitted. |
| A swing that fell by a fixed amount per bit was 0.12 V off at ss_cold, codes 7 and 11 | The swing falls by a ratio per bit on. | One fitted ratio per bit. |
| The supply term read 0 ppm at every corner | A measured time keeps seven digits, 14 ppm of a window late in the run. | Both windows are measured again as intervals. |
| The model bench's netlist lacked the bias block, the regulator and the divider | A command bench is handed only the cells that it lists. | The bench lists the four blocks that its deck uses. |
| Codes with three bits on read up to 0.28 % high at 0.95 V (not fixed, below the 0.5 % limit) | The bank holds 4 to 5.5 fF more at those codes than its single bits add up to, and a fit on single-bit codes cannot see it. | A term for the swing's effect on the bank, measured with a bias step, halved the error at tt and ff_hot but raised ss_cold to 0.55 %, so it was left out. |

## 10 Band-select logic and flow

| What failed | Cause | Fix |
|---|---|---|
| A second load of the model's coefficient table on one instance stopped with a name given twice | The load task's record of names seen keeps its values between calls in Icarus 13. | The logic bench holds one model instance for each corner, each loaded once. |
| Unpacked-array parameters, task ports with unpacked dimensions and constant selects in always blocks did not compile in Icarus 13 | Icarus does not support them. | Variables with initialisers, module-level arrays and continuous assignments. |
| vvp printed an error and still exited 0 | Icarus reports some run-time faults only in its log. | The logic script fails on an error in the log or a figure not printed exactly once. |
| A model giving NaN, or a frequency that falls with vtune, would pass the bench's search for a tuning voltage | The search assumes a rising curve. | The bench stops with $fatal on such a model. |
| abc was asked for a circuit 1000 times faster than the clock | The flow handed abc the SDC's nanoseconds as picoseconds. | ABC_CLOCK_PERIOD_IN_PS is set to 20800. |
| The early derate read back as 4.99 % | Reports at four digits rounded the arrival ratio. | Reports at six digits, the figure printed to two decimals. |
| A clean DRC or antenna report could not be told from a missing one | Both report files are empty when clean. | Counts are read from the router's log and from the check_antennas log, and a missing line fails. |

## 11 CI budget

| What failed | Cause | Fix |
|---|---|---|
| The clean-clone CI run of commit bf5dd21 passed but used 12,811 CPU-seconds (3.56 core-hours) against at most 3.5, in 45 minutes | The model bench and its fault's reruns added about 3,100 seconds, and with two ngspice processes in each model run every other run slowed by about a tenth. | Tune and edges step at 10 ps instead of 8 ps, and span at 8 ps with the trapezoidal correction instead of 4 ps without it. |
| The same run took 45 minutes against the aim of 30 | The faults run after every row, and the model's fault reruns its bench at three corners two at a time, about 16 minutes after the push runs end. | Not mended. The aim is missed and recorded. |

## 12 Drawn core made robust

| What failed | Cause | Fix |
|---|---|---|
| LVS shorted the bank switches' gates to vss | The switch rings were first given metal1 on their sides, and the gate join runs over the right side. | Each switch ring is contacted on its top side only, where a metal1 line runs out to the vss spines. |
| LVS shorted vreg to the nfet pair's gates, and DRC flagged capm.11 and capm.2b beside the pfet pair | The metal3 strap over the pfet sources reached the coupling capacitors' bottom plates. | The metal3 strap stops two columns in, 1.34 um clear of the capacitors. |
| LVS read the decoupling as 84 um against 12 um | The schematic gave the finger width as W, where this project's schematics give the total width. | W 42 with nf 7 on each of the two devices. |
| Metal1 spacing between the nfet pair's dummy tie and its first source via column | The three-cut via column reached to 0.11 um of the tie. | The source strap moved between the drain straps, away from the tie. |
| `make extract` stopped in the tank balance script | Magic ends substrate capacitors with an inline comment ($ **FLOATING). | The script drops inline comments, and a test case carries one. |
| Tank balance at 0.90 %, and 1.17 % with the layout fault applied, so the fault's build failed before LVS | The source strap ran beside tankp only, each pair's A gate bus lay nearer the device on both sides, and the vss rail alone ran down over the nfet pair. | Source strap between the drain straps, gate buses alternated top and bottom, both rails over both pairs. The balance is -0.15 %, and 0.08 % with the fault. |
| span_high fell to 4994.2 MHz at ss_cold and 85 C (at least 4990), and the low edge to 3210.8 MHz at ff_hot and 85 C, once the leads and the bank trunk were in the netlist (1.78 nH, 4 um leads) | The leads added 45.5 pH and 1.06 Ohm in series with the coil, and the trunk 171.6 pH and 3.06 Ohm in series with the bank. The edges fell by 3.0 and 3.8 %. | The coil is 1.66 nH at Q 10. |
| At 1.66 nH the core did not start at code 11 and 0.2 V at ss and 85 C (50 uV after 200 ns), and the edges bench printed 4677.0 MHz as the low edge | The series loss of the 4 um leads and of the trunk lowered the tank's parallel resistance at code 11 by about a quarter, below what the core's gain covers there. The bench took the silent first point as its reference swing, so every point counted. | The leads are specified 12 um wide (0.18 Ohm a side), the bank trunk is 8 um and its branch 6 um wide (1.07 Ohm a side). The core starts, but its code 11 swing at ss and 85 C is 0.38 V peak to peak at 200 ns, against 1.36 V in the same run of the design before the leads and trunk were modelled. Not mended further. The bench's reference swing is not mended either. |

## 13 Model temperature and supply terms

| What failed | Cause | Fix |
|---|---|---|
| In a design run of 14 points at 85 C and ss_cold, code 11 at 0.2 V did not count | A point counts only with half the settled swing, and the run settled on code 0 at 1.2 V, which swings twice as much as code 11 at 0.2 V at 85 C (0.68 against 1.37 V). | The comparison points of the model_temperature bench settle on code 1 at 0.7 V. |
| The model bench's far-temperature point at code 8 and 0.2 V did not count at ss_cold (85 C) | The step from code 0 turns eight units on at once, and vreg still moved by 2.4 mV in the window 30 ns after it, against the 1 mV allowed. | That point lasts 100 ns. |
| The push bench gave no pushing and no supply current while the committed tables were of the first format | The post script exited with an error when the model's table could not be loaded, and the sign-off then drops every figure of the run. | The post script exits normally once the transistors' figures are printed, and only model_supply lacks its figure. The model bench does the same for model_table. |

## 14 Power-down entry and the regulator's rejection

Figures in this section come from design runs of the benches named in each entry, on the schematic regulator and bias block with the drawn core extracted.

| What failed | Cause | Fix |
|---|---|---|
| Power-down entry at 400 ns after release drove MN1C of the bias block 462 mV beyond the pins' supply at ff_hot (pdentry bench, first regulator redesign in place) | pdd rose in a nanosecond and CKP (44 x 44 um) lifted pb above vdd against a 1 um switch | MIP2 at W 0.42 L 8, so pdd rises over microseconds and MSP holds pb at vdd. The stress fell to 249 mV. |
| The cascode sources a0 to a3 rose to 2.23 V at entry (ff_hot, 249 mV over) | MSC lifted vcas by 1.3 V after the mirror units had turned off, and the cascodes' gate capacitance carried their floating sources with it | MSC removed. The cascodes stay on while pb turns the mirrors off, and vcas drifts up on its own in power-down. The stress fell to 174 mV. |
| m1 and m2 fell to -0.27 V at entry (ff_hot) | MSI pulled ibias to vss, and the gates of MN1C and MN2C carried the nodes below them along | MSM1 and MSM2 hold m1 and m2 at vss in power-down, and MSI went to L 1 so that it is slower than they are. The stress fell to 104 mV. |
| ibias_ldo fell 104 mV below vss at release (ff_hot) | CKV kicks vcas down by about 1 V, and the regulator cascode's gate-drain capacitance pulls the small diode node with it | CB, a 0.4 pF MOS capacitor on the regulator's ibias |
| A long weak MIN coupled pd into pdb at release, 59 mV beyond the supply (ff_hot) | Its gate area, 3.4 um2, sat between pd and pdb | MIN is short again, and a separate always-on MINL (W 0.42 L 8) limits its pull-down. CPL (35 fF) keeps the node between them above vss. |
| With the first regulator back in place, vreg fell to -0.10 V at every release (ss_cold), 103 mV beyond the supply across the pass device | n1, parked at vss, turns M5 fully on at release, so x jumps to 1.2 V and M7 drops the pass gate by 0.9 V within 2 ns. The inner Miller capacitor and the pass device's gate-drain capacitance carry vreg below vss before the pass current arrives. | Open (see the attempts below). A 0.5 pF kick capacitor from pd to the pass gate made it worse (184 mV), because the falling gate pulled the pd pin below vss through its 1 kOhm. |
| Rejection 15.1 dB at 10 MHz and 0.6 dB at 30 MHz (.ac, tt, 2.5 mA), unchanged by 200 pF of decoupling | The inner Miller capacitor holds the pass gate to vreg, so the gate does not follow vdd, and the nested Miller loop cannot take a large output capacitor | Open. Three redesigns were tried (below), and none kept every locked row, so the regulator stays as it was with CB added. |
| Two-path regulator, first cut: 19 dB of rejection gain at 10 MHz (.ac, tt) | The bias line from the bias block carries vdd ripple above 1 MHz (3.7 dB below vdd at 10 MHz), because its kick capacitors hold the pfet gate line to vss, and the fast pair's tails took their current from it | Resistor tails, switched by pdb, and a pfet mirror on the fast pair so that the tails' common current cancels at the pass gate |
| gain_margin 9.2 dB at ff_hot and 0.5 mA (at least 10), once the loop bench carried the redrawn core's 2.64 pF of decoupling (loop bench) | The decoupling lowered the output pole onto the phase crossover near 81 MHz, as expected when the core's decoupling grows | The outer Miller capacitor went from three to five 10 x 10 units. The crossover fell from 23 to 13.7 MHz, the gain margin rose to 13.6 dB at ff_hot, and rejection at 1 MHz fell from 27.8 to 23.3 dB at tt. |
| A start-up pull-down on the pass gate (W 4) drew about 100 mA at release and left its own gate 100 mV above the sagging pin (pdentry, ss_cold at 1.98 V) | The pass device opened fully into 330 pF | W 1 L 1 |

The rows psrr_10mhz and psrr_30mhz are not met. Three redesigns of the regulator were tried, each with the pass device kept, 330 pF of MOS decoupling on vreg (four nfet_01v8 of W 1000 L 10), a fast degenerated pair driving the pass gate against 2 kOhm to vdd, and a slow integrating pair that sets the pass gate's DC level. The table gives each attempt and its figures. The whole-bench figures are at tt, ss_cold and ff_hot, and the .ac figures are from a design deck at 2.5 mA with the core's bias off.

| Attempt | Rejection at 1, 10 and 30 MHz | Other figures | Why it was not kept |
|---|---|---|---|
| 1: slow pair into an nfet sink whose gate integrates on 1.7 pF to vss | whole bench: 25.1, 25.7 and 23.9 dB (tt), 25.3, 22.9 and 21.1 dB (ss_cold), 24.8, 26.6 and 25.3 dB (ff_hot) | start-up 156, 200 and 12 ns; phase margin 56 to 87 deg and gain margin at least 24 dB (.ac) | A 50 mV supply step moved vreg by 2.25 mV (tt), because the sink's gate sat at a level set from vss while the pair's mirror followed vdd. At about -300 MHz per volt of vreg this alone is about 14 MHz/V of pushing. |
| 2: as 1, with the slow pair at W 4 L 4, its mirror at L 4 and 4 pF | .ac: 24.7 to 29.3, 16.7 to 22.6 and 17.6 to 24.8 dB | line regulation 0.94 mV for 50 mV | The push bench's search found no code at ss_cold: vreg still drifted 4.0 and 1.4 mV within its first points, 200 ns after release, against the benches' 1 mV check, because the slow path settles over hundreds of nanoseconds |
| 3: slow pair into a pfet and an nfet mirror, integrating on 13 pF to vdd | .ac at tt and ss_cold: 18.4 to 20.5, 13.0 to 16.5 and 15.9 to 19.3 dB | line regulation 0.04 mV for 50 mV | Rejection fell short at 10 and 30 MHz through the mirror node's coupling, and n1, parked at n0 in power-down, held vreg near 0.44 V for 200 ns after release in the push bench |

The best figures are attempt 1's, which met both rows at every corner but not the line regulation that pushing needs. A design that keeps both needs a slow path that settles within the frequency benches' first 200 ns, or a reference point for the slow path that follows vdd as the pair's mirror does.

The rows device_stress and device_stress_cold_high_supply are not met. The table gives the attempts, each with the bias block's reworked kick network, and the worst device at ss_cold and at ss_cold with 1.98 V (pdentry bench).

| Attempt | ss_cold | ss_cold at 1.98 V | Worst device |
|---|---|---|---|
| 1: two-path regulator of the rejection attempt 1, with its start-up detector | 40.6 mV | 45.9 mV | the detector's MUP2 and the bias block's MCCMLA, ibias_cml below vss at release |
| 2: first regulator with CB | 103.3 mV | 108.4 mV | the pass device, vreg below vss at release |
| 3: as 2, with a 0.5 pF kick capacitor from pd to the pass gate | 184.5 mV | 165.8 mV | the pd inverters, pd pulled below vss at release |
| 4: as 2, without the core bias kick CKC | 105.0 mV | 110.2 mV | the pass device, vreg below vss at release |
| 5: as 2, with MS5 at W 0.42 L 1 to slow x at release | not run | not run | the loop bench found no crossing at ss_cold, so the regulator left regulation |
| 6: as 2, with the drawn core's 2.64 pF of decoupling on vreg and the outer Miller capacitor at five units | 94.2 mV | 99.3 mV | the pass device, vreg 94 mV below vss at release |
| 7: as 6, with a 0.65 pF MIM capacitor from a pd inverter (W 2 pfet) to vreg | 66.9 mV | not read | the inverter's output, lifted above vdd as vreg rises through the capacitor; vreg itself fell only 44 mV below vss |
| 8: as 7, with the inverter's pfet at W 6 | 187.9 mV | not read | the same node, 188 mV above vdd, because the earlier kick left it at vdd as vreg rose 0.45 V in a nanosecond |
| 9: as 7, with 0.3 pF and the inverter's pfet at W 12 | 66.1 mV (tt 82.3, ff_hot 100.2 mV) | 74.3 mV | the same node against pd |
| 10: as 6, with 7.5 pF of MOS decoupling in the regulator instead of the kick | not run | not run | the loop bench's gain margin at ff_hot and 0.5 mA fell to 9.97 dB (at least 10) |
| 11: as 6, with n1 parked at vdd through a pfet in power-down instead of at vss, so that M5 stays off at release and the loop lowers the pass gate at its own pace | 175.6 mV | 191.9 mV | MS5, p5 against x at entry, 560 ns |

Attempt 1 met both rows, because 330 pF on vreg carries the core's first current at release. The committed design is attempt 6, so that every locked row stays met. Attempts 6 to 11 ran on the redrawn core at ss_cold unless the table names another corner.

## 15 Start-up margin at code 11

With the 1.66 nH coil and the first bank trunk (8 um of metal5 alone, 1.066 Ohm a side), the tank at code 11 and 0.2 V, ss and 85 C settled to 0.38 V peak to peak. The frequency benches did not notice, because they took the first point's swing, code 11 at 0.2 V, as the reference that every point had to reach by half.

| What failed | Cause | Fix |
|---|---|---|
| The edges bench printed both edges at ss and 85 C with code 11 at 0.38 V peak to peak against 2.62 V at code 0 | The reference swing came from the first point, the weakest of the run. | The reference is the largest swing of any settled point, and a point counts from a quarter of it and from 0.1 V of differential amplitude. The same run then counts 2 of 4 points and prints no edge. |
| The code 11 loop gain at ss and 85 C was 1.03, and 1.06 with fast transistors and high capacitors | The trunk's series resistance sits in series with the whole bank, which holds most of the tank's capacitance at code 11. | The trunk is strapped and widened, and the core current raised, as recorded below. |

Each attempt was run with the edges bench at ss_cold and 85 C on the extracted core, and the loop gain with the core current bench (schematic with the trunk and lead estimates) at ss_cold and 85 C. The table gives the figures at code 11 and 0.2 V.

| Attempt | Trunk, each side | Core bias | Swing, peak to peak | Loop gain | Code 0 at 1.2 V |
|---|---|---|---|---|---|
| 0, as found | 77.1 pH, 1.066 Ohm | 150 uA | 0.38 V | 1.03 | 5179.4 MHz |
| 1, metal4 under the trunk, trunk and branch 12 um wide | 65.1 pH, 0.521 Ohm | 150 uA | 0.84 V | 1.12 | 5159.7 MHz |
| 2, attempt 1 with 21 mirror units to the core | 65.1 pH, 0.521 Ohm | 210 uA | 1.05 V | 1.25 | 5150.0 MHz |
| 3, attempt 1 with 25 mirror units to the core | 65.1 pH, 0.521 Ohm | 250 uA | 1.09 V | not run | 5144.3 MHz |

Attempt 2 was kept. Attempt 3 raised the swing by only 4 % for another 19 % of current and lowered the high edge. A feed into the bank's middle was not drawn, because the path from the coil tap to the middle stays as long, and the estimate lumps the bank there.

The table gives the code 11 loop gain at each corner before and after.

| Corner | Attempt 0 | Attempt 2 |
|---|---|---|
| tt | 1.27 | 1.55 |
| ss_cold, -40 C | 1.25 | 1.51 |
| ss_cold, 85 C | 1.03 | 1.25 |
| ff_hot | 1.30 | 1.58 |
| Fast transistors, high resistors and capacitors, 85 C, 1.98 V | 1.06 | 1.30 |

## 16 Model and logic after the redrawn core

Figures in this section come from the model and model_temperature benches (extracted core) and the logic bench, at the commits named.

| What failed | Cause | Fix |
|---|---|---|
| model_temperature read 0.517 % at ss_cold (at most 0.5), at code 11 and 0.2 V at 85 C, in the clean-clone CI run of commit 378d953 | The model was 0.655 % high at that setting at the corner's own temperature already, a point that neither the fit nor the comparison read. The varactor's tail at 0.2 V meets the smallest swing at code 11, and the single bits' fit does not carry it there. | First attempt: a sixth temperature fit point, code 11 at 0.7 V, which left 0.513 %. Second: code 11 at 0.2 V joined the nominal fit (16 points), which gave 0.388 % at ss_cold and a worst comparison of 0.31 % against 0.34 % before. |
| The logic bench failed channels 11 to 13 at ff_hot with the renewed tables | Its calibration put the middle channel of the 2.4 GHz band nearest 0.7 V, which moved the whole band a code up, and code 2 ends at 4746.9 MHz at ff_hot | The calibration takes, among the offsets with which every channel of the band is reached, the one that puts the middle channel nearest 0.7 V. At ff_hot the 2.4 GHz band's offset is now 0. |

## 17 Drawn CML divider

The divider was drawn by its layout script and checked with Magic's full rules, the sign-off's LVS match and its own configuration's row.

| What failed | Cause | Fix |
|---|---|---|
| The load resistors of the schematic (res_high_po W 1, L 1) could not be drawn | The kit's generators draw res_high_po in fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um) only | The loads are W 1.41, L 1.7, which gives 693 Ohm in the kit's 1.41 um model against 695 Ohm of the old size in the generic one |
| Magic's full rules found 12 errors in the first drawing | The two via4 pads over each coupling capacitor's tongue were 0.1 um apart (metal5 spacing and area), the clock bias wire's corner left a metal3 notch, and the power-down switch's unused lower gate contact was below metal1's minimum area | A metal5 plate over both via4 pads, the corner wires overlapped, metal1 added to the unused contact; zero errors since |
| The first rails, 1.2 um, and output buses, 0.5 um, had about 0.95 Ohm of vss and 0.72 Ohm from a load to its far drain, above the 0.5 Ohm at which an estimate would have to be placed in the netlist | Widths set from the electromigration margin alone | Rails 2.4 um on two layers (0.48 Ohm vss, 0.31 Ohm vdd) and buses 0.8 um (0.45 Ohm); the bench figures were taken again on the wider layout |
| The extracted clock nodes behind the coupling capacitors differ by 1.06 % (ckp 12.38 fF, ckn 12.51 fF), while inp and inn agree exactly (2.851 fF each) | The ckn bus runs 0.8 um above the ckp bus and nearer the latch row's vss strap | Not changed. The tank sees these nodes through the 35 fF coupling capacitors, which scale a difference by at most (35 / 47.4) squared, so the tank sides differ by under 0.08 fF of about 530 fF at the top of the range |

## 18 Drawn regulator and bias block

| What failed | Cause | Fix |
|---|---|---|
| The bias script stopped before writing its GDS | A device of dummy fingers only, such as the mirror's end units, has no gate to join or drop. | Such a device gets no gate strip. |
| Metal1 spacing of 0.005 um beside the pfet mirror's end dummies (Magic's full rules) | Each dummy's gate was tied across both of its columns at the height of the lower gate contacts, which reached the next finger's contact. | The dummy's gate is tied to its outer column only. |
| Metal1 area too small at the short switches (L 0.15) | The generator's unused lower gate contact is 0.29 x 0.23 um. | A metal1 patch on each short finger's lower contact. |
| Metal3 notches between via2 pads on one track, and beside the second via3 cut of the rails | Tracks 0.3 um wide joined 0.5 um pads 0.07 um apart, and a track ended at the spine's centre with a second cut beyond it. | Tracks as wide as the pads, and each track reaches its last cut. |
| The first extractions named every inner net by its position (a_1542_7114_), so the power-down entry bench's probes and its device stress script could not reach them | Magic names an unlabelled net by its position. | Every inner net carries its schematic name as a label on its spine. |
| device_stress at tt read 126.1 mV with the first extraction of the regulator (75.8 mV on the schematics in the same run), at the pd inverter MIN: pdb rose past vdd at entry and fell 101.5 mV below vss at release | pd and pdb ran on neighbouring tracks along the pfet row's gate channel, 9.2 fF between them, and n0 and n1 likewise with 28 fF | Track order set in those channels, n1 beside the rails and vreg only. pd to pdb is 0.6 fF and n0 to n1 7 fF, and device_stress at tt read 70.5 mV (the row stays pending). |
| Phase margin fell from 75.7 degrees (schematics) to 67.9 at tt and 0.5 mA with the extracted regulator | The tap and feedback wiring (about 45 fF, mostly 120 um tracks from the far end of their rows) makes a pole with the divider's 36 kOhm, and the mirror node n0 carried long tracks too. A run with each net's extracted capacitors removed in turn showed tap and feedback worth 3.2 degrees and n0 2.4. | The input pair and its mirror sit at their rows' ends nearest the spines, RTOP's tap end faces them, and the tap and feedback spines come first: 30 fF on the two nets and 71.0 degrees. The rest is wiring that the schematic never held. |
| With every block extracted, the model bench's first point (code 0 after power-down release) did not settle within 200 ns at -40 C (vreg at 1.30 to 1.36 V at tt, 1.38 to 1.41 V at ss_cold), so the model tables could not be rebuilt | The regulator's bias (10 uA into its 0.4 pF ibias node) and its pull-up bias pbias (10 uA into twelve W 8 gates) took about 100 ns to arrive at -40 C. Meanwhile the pass gate floated near 0.7 V, the extracted regulator let vreg run to 1.5 V (1.9 V at ff_hot), and when the bias arrived the second stage pulled the pass gate up before the first stage had slewed, so vreg fell to 0.96 V and the core stopped for 20 ns. The schematic regulator sat at 0.97 V through the same interval and settled in 180 ns | A 15 x 15 um MIM kick from pdb to ibias, the pbias kick capacitor 16 x 16 um instead of 12 x 12, and 20 uA instead of 10 into the pmos bias diode (two W 4 nfet and two W 8 pfet units). vreg settles within 1 mV 70 ns after release at tt, 150 ns at ss_cold and 50 ns at ff_hot (design runs of the extracted IP at code 0 and 0.7 V), with a 10 ns spike to 1.88 V at ff_hot as the pass gate is released. The regulator's area grew from 25,185 to 27,381 um2 |
| With the ibias kick capacitor, device_stress at tt rose from 72.1 to 114.3 mV, at power-down entry (ibias 114 mV below vss) | pdb's fast fall at entry pulled ibias down through the new 15 x 15 um capacitor faster than MSB could hold it | The pd inverter's nfet MIN went from L 0.15 to L 0.5. At L 4, pdb no longer held against pd's fall at release and the worst moved there (89.0 mV), and at L 1 and L 2 it read 80.0 and 83.2 mV. L 0.5 gave 77.3 mV at tt, at release, against 72.1 mV before the kick (design runs of the pdentry bench, extracted IP) |

## 19 Drawn converter and TSPC divider

Figures in this section come from the converter and TSPC benches (2.7 GHz, the /2 output's smallest swing) on the extracted blocks, unless an entry names another run.

| What failed | Cause | Fix |
|---|---|---|
| The mirror load's gate could not reach one track | At nf 2 and L 0.15 the generator puts the two gate contacts on opposite sides of the device. | M7 and M8 at nf 1, W 4 as before. |
| Metal1 area errors on single-finger devices | The unused gate contact is alone in metal1. | A metal1 patch on every contact that no wire takes. |
| The inp and inn labels moved off metal | The MIM's top plate lies in the generated cell, not in the top cell. | A metal4 square in the top cell under each label. |
| The converter gave no output at tt (99.7 % of vdd short of a rail), first layout with a gate channel on each side of both rows and the metal4 risers right of the rows | The amplifier's output node carried 11.6 fF and the first inverter's output 9.7 fF of wiring against estimates of 1 fF, so the first inverter never crossed its threshold. | Risers beside their devices: 2.1 % at tt and 2.2 % at ff_hot, but 99.7 % at ss_cold. |
| The same converter at ss_cold, and with its first inverter at W 3 and 2 at every corner (31 to 44 %) | The amplifier's output swings about its midpoint, vdd less the mirror diode's source-gate voltage, 0.6 V at ss_cold and 1.0 V at ff_hot, and a limited swing only crosses an inverter threshold near that midpoint. | Redrawn as nfet and pfet columns facing one middle channel (below), and the first inverter at W 2 and 3. |
| The TSPC divider did not divide at tt or ss_cold, first layout | The internal clock carried 13 fF and the state node 17 fF of wiring against estimates of 2 and 1 fF. | Redrawn as columns: each nfet below the pfet on its gate, gates and drains joined straight across, tracks sharing levels where their spans do not meet. The clock node fell to 9.8 fF and the state node to 10.9 fF. |
| The redrawn TSPC divider at its first widths divided by 4 from 9 ns at tt and stopped at ss_cold | The clock NOR's two series pfets (W 4) brought the internal clock only to 1.4 V within half a cycle at ss_cold, and each stage's node held 5 to 11 fF of wiring. Wider second and third stages alone (W 3 and 4) mended tt and ff_hot only. | Every stage at twice its width: the NOR at W 8 and 2, the stages at W 4 and 2, the output pair's driver at W 4 and 2. |
| LVS split nbias in the redrawn converter | The reference diode's gate went to its resistor and its drain to the track, with nothing joining them. | The diode's inner gate contact joins the nbias track. |
| MIM spacing to the vss rail (capm.11) | The coupling capacitors sat 0.9 um below the rail, against 1.34 um. | Capacitors lowered. |
| The TSPC bench read 0.0501 % at ss_cold (at most 0.05) | The count started 16 cycles in, while the converter's input bias and the divider's phase still settled. | Both benches settle 48 cycles. The same run reads 0.00006 %. |
| In the first clean-clone CI run with every block extracted, the divide bench printed no ratio at ss_cold: out4 stopped toggling at code 0 and 1.2 V (5196 MHz), while the TSPC bench had divided at 2.7 GHz at every corner | In the IP the converter's clock is high for 56 % of each period at ss_cold, so the TSPC divider's internal clock (clk NOR pd) is high for 44 %, less the slow rise of its two series W 8 pfets, and the second and third stages, which both evaluate in that phase, did not finish. The TSPC bench's drive came from the ff_hot swing and did not reproduce that duty. Design runs of the divide deck at ss_cold with each candidate: the evaluating nfets at W 3, the NOR's pfets at W 12, or the converter's first pfet at W 4, each divided | The four evaluating nfets (M9, M10, M12, M13) at W 3. The converter's first pfet at W 4 failed the converter bench at ss_cold (66 % of vdd short of a rail with the smaller swing), and W 12 pfets do not fit the drawn column's pitch. The divide bench reads 0.0043 % (/2) and 0.0064 % (/4) at ss_cold (design run, extracted IP) |
| The TSPC bench had passed at every corner while the IP's divide bench stopped at ss_cold | Its clock came from ideal pulses behind the divider's load resistors, which gave the converter a 52.7 % duty at ss_cold against 56 % from the drawn divider in the IP | The TSPC bench now drives the drawn CML divider and converter from the tank's smallest swing at 5.3 GHz, as the divider's own bench does, through one shared include |
| With that drive the TSPC divider of W 3 evaluating nfets read 0.063 % at ss_cold (at most 0.05), and a repeated run lost out4 within the window | 5.3 GHz lies 2 % above the highest tank frequency at ss_cold, and the internal clock's two series W 8 pfets still rose late in the short phase | First attempt: the NOR's pfets at W 12, which divided (0.004 %) but loaded the converter so that converter_levels read 12.3 % at ss_cold (at most 10). Second: the converter's output stage at W 3 and 6 as well, which made it 20.8 %. Third: the NOR's pfets at W 10 with the pfet row 1 um higher, 0.0078 % and 7.9 % at ss_cold (design runs, extracted blocks), kept |
| ratio.inc printed a 100 % error where the divided output's last rise was not found | A failed measure keeps its -1, which passed the test that the last rise lies before the window's end | Each last rise must also follow its first, with a test of a divided output that stops |
| The TSPC bench's window of 72 tank cycles after the settle could end before out4's 18th rise, the last that it counts | out4's first rise after the settle can come up to one of its periods late, and 17 more periods make 72 tank cycles; at ss_cold the last rise came 0.24 ns, about 1.3 tank cycles, before the window's end | The window is 80 tank cycles, two of out4's periods to spare. The same bench at ss_cold reads the same 0.0078 % (design run, extracted blocks) |

## 20 Rejection at 1 MHz at slow transistors and 85 C

Figures in this section come from design runs on the extracted IP: the whole bench over the second ripple period, the loop bench, and small-signal rejection (.ac) at the whole IP's operating point at code 11 and 0.2 V, which read within 0.1 dB of the whole bench at 1 MHz.

| What failed | Cause | Fix |
|---|---|---|
| Rejection at 1 MHz 19.998 dB at slow transistors, 85 C, 1.98 V and high R and C (at least 20), 20.003 dB at 1.71 V. The corner runs paired slow transistors with -40 C, the crossing runs never ran slow and hot, and the whole bench read the first ripple period, 0.66 to 0.84 dB high | Rejection at 1 MHz follows the loop gain there, 19.6 dB at this crossing against 21.6 dB at the corners. The input pair runs at a fixed current, so its transconductance falls as temperature rises, and the high capacitors add to the outer Miller capacitor | The bench reads the second period, and rows psrr_temperature and psrr_slow_hot_high_supply hold the case. The regulator was mended as below |
| First attempt: the outer Miller capacitor at three or four units instead of five, alone or with a lag in the divider | The outer capacitor also closes the local loop that sets the gain margin at 0.5 mA | Not kept. Four units gave +1.8 dB of loop gain at 1 MHz but 10.4 dB of gain margin at ff_hot and 9.8 dB at slow transistors, 85 C and low R and C (at least 10). Three units with the lag gave +3.5 dB and 7.1 dB |
| Second attempt: the input pair's W/L raised alone (W 14 L 0.5, W 16 L 0.8, W 20 L 0.5, W 20 L 1) | A higher crossover raises the loop gain at 30 MHz, where its phase lies beyond 90 degrees, so the loop adds to vreg's ripple there | Not kept. +1.0 to +2.0 dB at 1 MHz, but rejection at 30 MHz at ff_hot fell from 1.94 to 1.44 to 1.75 dB (.ac), more than a tenth of psrr_30mhz's figure, or the gain margin fell to 10.3 dB |
| Third attempt: a lag in the divider (MIM of 21.5 and 24 um across RTOP and RBOT) with the pair at W 20 L 0.5 and 40 kOhm between the divider and the input gate | The lag's zero in the feedback path becomes a closed-loop pole, so vreg keeps a slow tail after each step, about 35 ns at ss_cold | Not kept. +1.55 dB at 1 MHz (21.57 dB in the whole bench at the failing crossing) with the other rejection figures within 0.35 dB, but at ss_cold the swing still moved 3.7 % between 300 and 400 ns after release, so the whole bench printed no start-up time. With capacitors of 13.6 and 15.2 um vreg still sat 15 mV high 200 ns after release, where the frequency benches start their points |
| Fourth attempt: half of the mirror's output device fed from its gate through 64 kOhm and 1 pF | The filtered half passes the first stage's signal late | Not kept. Rejection at 1 MHz fell to 17.5 dB at the failing crossing, and vreg settled later than with the divider's lag |
| A capacitor from vdd to the divider tap (0.1 to 0.2 pF), to cancel vreg's ripple at 1 MHz | The injected ripple's phase holds only near one crossover frequency | Not kept. 1 MHz rose to 27 to 39 dB, but 10 MHz fell to -2.5 dB |
| A capacitor from pbias to vdd (0.8 and 1.8 pF) | With pbias following vdd the pull-up's current stays fixed and the pass gate does not follow vdd | Not kept. Rejection at 30 MHz fell below 0 dB |
| A capacitor from pbias to vss alone (1.8 pF) | It divided the pbias kick at release, so the pull-up came late and the core stopped at tt (vreg 0.87 V 150 ns after release) | CKB grown with it, below |
| Kept: the input pair at W 16 L 0.8 (W/L 20 instead of 10) for +1.4 dB of loop gain at 1 MHz, CPB (25 x 25 um) from pbias to vss, and CKB grown from 16 to 38 um so that pd's fall still lifts pbias to its working level | With pbias held to ground above a few MHz, the pull-up's current follows vdd and carries the pass gate with it, which adds 0.7 dB at 1 MHz and keeps the higher crossover from costing rejection at 30 MHz | 22.0 dB at the failing crossing and at least 22.0 dB at all twenty crossings of process, supply, temperature and passives (README section 6.6). Rejection at 10 and 30 MHz rose to at least 15.8 and 12.3 dB at those crossings. Gain margin 11.7 dB at ff_hot and 0.5 mA, phase margin at least 64.8 degrees (loop bench). The regulator's area grew from 27,381 to 33,057 um2 |

## 21 Device stress at power-down entry after the mend for rejection

Figures in this section come from design runs on the extracted IP: the pdentry bench at each corner, the loop bench, and vreg after release at code 0 and 0.7 V.

| What failed | Cause | Fix |
|---|---|---|
| With the regulator of section 20, device_stress read 142.9 mV at ff_hot, set at power-down entry (pbias against the regulator's ibias input, 5 ns after entry), against 62.9 mV at tt and 89.2 mV at ss_cold, both set at release. The clean-clone CI run of commit 5e40c67 read the same 142.9 mV | pd's rise reached pbias through CKB before pdb fell and MSP pulled pbias to vdd. With CKB at 38 um against CPB's 25 um, most of pd's swing reaches pbias, a step sized to bring pbias down to its working level at release. At ff_hot pbias works at 0.89 V, so the same step at entry lifted it past vdd | CKB's plate moved from pd to a driver of its own, below |
| First driver: an inverter from pdb on CKB's plate | The new plate net pdk ran beside vreg, and its fall at release pulled vreg below vss | Not kept. 109.2 and 124.9 mV in its two design runs |
| Second driver: an inverter from pd (nfet W 0.5) gives pda, and a second inverter from pda, with a fast nfet and a weak pfet (W 0.42 L 4), drives pdk | 24 fF of wiring from pd to pda's track lifted pda past vdd at entry, and the W 0.5 nfet could not hold it | 212 mV. The nfet went to W 2, and pd's track moved away from pda's |
| pda and pdk on the tracks beside the second stage's input x | Their wiring loaded x | Gain margin 11.1 dB at ff_hot and 0.5 mA. They run on the channel's outer tracks, 11.46 dB |
| pdk's nfet at W 1 | It dropped CKB's plate over several nanoseconds at release, so the pull-up came late (pbias still at 1.14 V 4 ns after release at ff_hot) | vreg rose to 1.81 V after release at ff_hot (1.69 V with the plate on pd), device_stress 80.6 mV. At W 2, 1.66 V and 89.1 mV |
| Kept: pdk's nfet at W 4 | | device_stress 69.8 mV at tt, 90.2 mV at ss_cold, 68.1 mV at ff_hot and 91.1 mV at ss_cold with 1.98 V, release setting each, and pbias at most 12 mV above vdd at entry. vreg peaks at 1.61 V at ff_hot and its 10 ns average settles within 1 mV 174, 256 and 180 ns after release. Gain margin 11.46 dB, phase margin at least 64.2 degrees. At the twenty crossings of section 20, rejection at least 21.99 dB at 1 MHz, 15.9 dB at 10 MHz and 14.3 dB at 30 MHz (15.8 and 12.3 dB with the plate on pd). The regulator's area grew to 34,510 um2 |
| The clean-clone CI run of commit af522e5 used 3.64 core-hours, more than the 3.5 that CI may use | The whole bench ran at ten settings over two ripple periods at 10 ps, 4,148 s in all | The whole bench steps at 20 ps, which reads rejection within 0.005 dB of 10 ps and a /4 error of 5e-4 %. The CI run of commit 1a4f9d1 used 3.06 core-hours |
