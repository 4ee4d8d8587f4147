<!-- ---------------------------------------------------------------------
     README.md  rostank wideband LC VCO for SKY130
     --------------------------------------------------------------------- -->

# rostank

rostank is a wideband LC VCO hard IP on SKY130 for the IEEE 802.15.4 radio of a wireless microcontroller. One complementary cross-coupled oscillator covers 3.45 to 4.99 GHz, tuned by a 4-bit binary MIM bank (codes 0 to 11) and an inversion-mode MOS varactor on the vtune pin. The core runs from its own 1.45 V regulator, which rejects the noisy 1.8 V rail that the IP shares with the MCU's logic and also powers the core down. A CML divide-by-2 loads the tank and gives the 2.4 GHz band in I and Q, and a TSPC divide-by-2 after it gives the sub-GHz bands at a quarter of the VCO frequency.

## 1 Block diagram

The diagram shows the signal path and the supplies.

```
 vdd 1.8 V (shared) --+----------------------+--------------------------+
                      |                      |                          |
 ibias 20 uA --> rostank_bias --10 uA-->  rostank_ldo (vref 0.8 V, pd)  |
                      |  \                   | vreg 1.45 V              |
                      |   \--10 uA-->  rostank_vco  core | bank (code[3:0]) | varactor (vtune)
                      |                      | tankp / tankn <==> rostank_inductor (2.0 nH, Q 10)
                      +------20 uA------> rostank_cml_div2 (AC coupled, bias from vreg)
                                             |-- out2p, out2n (I), out2qp, out2qn (Q)
                                         rostank_cml2cmos
                                             |
                                         rostank_tspc_div2 -- out4
```

## 2 Results

The table below holds every locked row with its limit and its worst figure at each corner, from one run of `.ci/run` (`make check`) on a clean clone of commit 1aa5ef9, with an empty HOME and PATH limited to the system's folders. Both configurations ended in SIGNOFF OPEN: every row that failed is listed in signoff/pending. Every figure is from the schematic, that is transistors with junction areas and estimated wire loads, because no layout has been drawn yet. The tt column of a mismatch row is the worst of its 10 samples, and a temperature or load row gives the worst of its settings. Rows whose part is not built stand in signoff/pending with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| tune_low | at most 3450 MHz | 3078.5 | 2923.5 | 3237.4 | met |
| tune_high | at least 4990 MHz | 5544.0 | 5531.2 | 5554.3 | met |
| tune_overlap | at least 0 MHz | 80.20 | 67.90 | 90.44 | met |
| tune_low_mismatch | at most 3450 MHz | 3085.2 |  |  | met |
| tune_high_mismatch | at least 4990 MHz | 5535.1 |  |  | met |
| tune_overlap_mismatch | at least 0 MHz | 79.68 |  |  | met |
| tune_low_temperature | at most 3450 MHz | 3081.7 | 2935.9 | 3237.4 | met |
| tune_high_temperature | at least 4990 MHz | 5495.0 | 5439.8 | 5557.0 | met |
| pushing | at most 6 MHz/V | 3.34 | 7.08 | 2.98 | missed at ss_cold, pending |
| psrr | at least 20 dB | 27.40 | 27.43 | 27.71 | met |
| phase_margin | at least 50 deg | 76.19 | 76.22 | 75.24 | met |
| startup | at most 500 ns | 54 | 76 | 22 | met |
| function | at most 0.05 % | 7.7e-05 | 7.3e-05 | 1.6e-04 | met |
| function_typical | at most 0 | 0 |  |  | met |
| divide2 | at most 0.05 % | 3.5e-03 | 4.6e-03 | 1.2e-03 | met |
| divide4 | at most 0.05 % | 4.6e-03 | 9.2e-03 | 3.5e-03 | met |
| divide_span_low | at most 3450 MHz | 3078.5 | 2923.7 | 3237.3 | met |
| divide_span_high | at least 4990 MHz | 5530.5 | 5504.9 | 5547.7 | met |
| supply_current | at most 10 mA | 5.11 |  |  | met |
| phase_noise | at most -100 dBc/Hz (stretch) | -115.4 |  |  | stretch, estimate |
| span_high (rostank_vco) | at least 4990 MHz | 5495.4 | 5441.2 | 5557.0 | met on the schematic, pending until drawn |
| model_agreement | at most 0.5 % |  |  |  | pending, not built |
| model_channels | at most 0 |  |  |  | pending, not built |
| logic_bench | at most 0 |  |  |  | pending, not built |
| logic_reset | at most 0 |  |  |  | pending, not built |
| flow_setup | at least 0 ns |  |  |  | pending, not built |
| flow_hold | at least 0 ns |  |  |  | pending, not built |
| flow_violations | at most 0 |  |  |  | pending, not built |
| flow_derate | at least 5 % |  |  |  | pending, not built |

The push bench found 4.8 GHz at code 1 and ran at 4777 MHz (tt), 4844 MHz (ss_cold) and 4750 MHz (ff_hot). Its second window starts 80 ns after the supply step, and review runs at tt and ss_cold showed the frequency still settling then, so the pushing row stays pending until the bench measures the settled step. The phase noise figure is an estimate from .noise at the balanced operating point and the tank's charge swing, because ngspice has no periodic noise analysis.

The tune bench reads the high edge up to 0.3 % low, because its 1.2 V leg follows code steps that turn units off (section 6.1). A design run at ss_cold with 200 ns points gave 5546.6 MHz for tune_high and 68.24 MHz for tune_overlap, against 5531.2 and 67.90 MHz above.

## 3 Set-up and use

The project needs the SKY130 PDK (sky130A under $PDK_ROOT), ngspice, xschem, python3 with pytest, make, and the sign-off command `signoff`. `signoff` is the project's sign-off tool. It runs the benches at every corner and mismatch sample, holds each figure to its limit, and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic and runs the whole IP at the typical corner (code 5, vtune 0.7 V) through `signoff sim`, printing frequency, swing, vreg and supply current |
| `make check` | runs the tests of the project's measurements, then `signoff run` on every configuration in signoff/ |

Both take the kit from $PDK_ROOT with the sign-off's own model files, so `make` and the sign-off agree on a figure. `.ci/run` installs what is missing from Debian's packages (python3-pytest where the first python3 on PATH has no pytest) and calls `make check`. Other targets are `make netlist`, `make test`, `make signoff` and `make bank-unit` (the block run of one bank unit).

## 4 Ports

The IP is instantiated as `rostank` from spice/rostank.spice. Its ports are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.71 to 1.98 V, shared with the MCU's logic |
| vss | supply | ground |
| vref | input | 0.8 V reference for the regulator |
| ibias | input | 20 uA bias current, sourced into the pin |
| pd | input | power-down, 1.8 V CMOS, high stops the oscillator |
| code3 .. code0 | input | bank code, 1.8 V CMOS static, codes 0 to 11 are used (0 is highest) |
| vtune | input | tuning voltage, 0.2 to 1.2 V, higher is faster |
| out2p, out2n | output | CML /2 output, I |
| out2qp, out2qn | output | CML /2 output, Q |
| out4 | output | CMOS /4 output |

## 5 Design

### 5.1 Oscillator

The core is a pfet_01v8 pair (80 um, L 0.15) cross-coupled at DC with its sources on vreg, and an nfet_01v8_lvt pair (40 um) cross-coupled through 0.4 pF MIM capacitors with its gates biased from a 10 uA mirror through res_high_po. The core current is therefore set by ibias and not by vreg, and the tank's common mode settles at vreg less the pfet's source-gate voltage. The tank coil is a lumped 2.0 nH differential inductor with a series loss for Q 10 at 4.5 GHz (spice/rostank_inductor.spice). It is kept outside the drawn core, and the kit has no inductor model, so it is a plain L and R.

The bank holds 15 binary-weighted units in four bits. Each unit is a pair of 8.8 x 8.8 um cap_mim_m3_1 capacitors with one nfet_01v8_lvt switch (36 um) between them, and every unit is its own instance so that mismatch is drawn per unit. Switch gates are driven from vreg. An off unit's nodes are biased at 0.70 V from a vreg divider through res_high_po, and a transmission gate per bit connects the bias line to that divider or to ground.

The varactor is a pair of inversion-mode nfet_01v8_lvt devices (120 um, L 0.5) with source and drain on vtune, coupled to the tank through 2.1 pF MIM capacitors. Their gates sit at 1.2 V from a 1.4 kOhm vreg divider through 2.95 kOhm res_high_po resistors, so the C-V step lies inside 0.2 to 1.2 V of vtune whatever the tank's common mode. Higher vtune gives a higher frequency.

The estimated wire loads of the tank are 130 fF from each tank node to ground and 5 fF across it (70 fF differential), placed in spice/rostank_vco.spice. They are an estimate and a lower bound of the extracted wiring.

The code-0 tank capacitance was itemized on the first cut at tt, code 0 and vtune 1.2 V, from the AC admittance of each block through a 0 V source at 5.4 GHz. That run was a design run outside the committed benches. The table compares it with the budget.

| Share (differential) | First cut | Budget |
|---|---|---|
| Core, both pairs and coupling capacitors | 119.7 fF | 120 fF |
| Bank, 15 off units | 127.4 fF | 120 fF |
| Varactor at its minimum | 59.4 fF | 70 fF |
| CML divider input | 12 fF | 12 fF |
| Wiring estimate | 70 fF | 65 fF |
| Small-signal sum | 388.5 fF | 387 fF |

The oscillating tank settles about 29 fF higher than the small-signal sum, through the large swing on the core and the varactor, so 16 fF of the 47 fF margin is left at code 0.

One bank unit was run on its own (`make bank-unit`, benches/bank_unit.sp, .ac at tt, 3.2 GHz, schematic). It gives 79.9 fF on and 8.24 fF off, an on/off ratio of 9.7 against the required 7, and a Q of 22.7 against the required 20.

A unit that turns off holds the frequency low while its nodes charge to the off bias through 41 kOhm. A design run at ss_cold that turned 11 units off at once read the frequency 2.4 % low after 20 ns, 0.2 % after 100 ns and 0.04 % after 160 ns, a time constant near 30 ns. A code change that turns many units off therefore takes about 150 ns to settle within 0.05 %, and the benches give their points time after each unit turned off (section 6.1).

### 5.2 Regulator and bias

rostank_ldo regulates 1.45 V from the 0.8 V reference with a res_high_po divider. Its error amplifier has two stages (an nfet_01v8_lvt input pair with a pfet mirror, then a non-inverting stage that drives the pass gate with 120 uA of pull-up), and the pfet_01v8 pass device (800 um, nf 80) sits inside the nested Miller loop. The outer Miller capacitor runs from vreg to the first stage's output and the inner one from vreg to the pass gate, so the output pole splits and stays above the 22 MHz crossover at 0.5 mA. The output carries 5.5 pF of MIM decoupling. Power-down pulls the pass gate to vdd, discharges vreg and turns every current off. At release, MIM kick capacitors from the power-down inverters move the slow bias nodes close to their working levels, so vreg settles in about 40 ns at tt.

rostank_bias takes the 20 uA from the ibias pin and hands each block its own current through cascoded pfet mirrors: 10 uA to the regulator, 10 uA to the core and 20 uA to the CML divider. Each block sinks its current in its own diode-connected nfet. Power-down turns every output off.

### 5.3 Prescaler

rostank_cml_div2 is an AC-coupled CML master-slave divider on the 1.8 V rail with 0.8 mA per latch, mirrored from its 20 uA. Its inputs connect to the tank through 76 fF MIM capacitors and are biased at 0.95 V from vreg, so the input capacitance seen by the tank (about 12 fF differential) moves by only 0.37 fF/V with vdd. The master gives the I outputs and the slave the Q outputs. rostank_cml2cmos is a self-biased, AC-coupled nfet_01v8_lvt differential amplifier with two inverters, and rostank_tspc_div2 is a nine-transistor TSPC divider with an output driver. Power-down stops the CML and converter currents, forces every TSPC node to a defined level and drives out4 low.

## 6 Verification

### 6.1 Benches

Every bench is a plain ngspice deck in benches/. The testbench feeds vdd through 0.5 Ohm, vref through 1 kOhm, ibias from a 20 uA source with 10 MOhm in parallel, and pd, the code pins and vtune from PWL sources through 1 kOhm with 100 ps edges (benches/stimulus.inc). It loads out2p, out2n, out2qp and out2qn with 20 fF each and out4 with 50 fF. A seeded random current of 2 uA rms, stepped every nanosecond, starts the tank at about 1 mV. The push, whole, divide and pnoise benches instantiate the whole IP (benches/rostank_tb.inc). The tune, edges, channels and span benches leave out the converter and the TSPC divider, which do not load the tank, and keep the converter's input on the /2 outputs as 7 fF each (benches/tank_tb.inc). A design run of the tune bench at tt gave the same three figures with and without them, in 79 % of the CPU time.

The frequency benches settle the IP once from power-down release and then step code and vtune within the same run. Each point is measured in the last 10 ns of its time slot. A point counts only if its swing is at least half the settled swing, vreg moved by less than 1 mV between the two halves of the window, and the frequency of the two halves agrees within 0.1 %. A bench prints its figures only when every point counted, and a failed measure voids the run. The maximum time step is 4 ps, so the trapezoidal rule reads the frequency low by at most 0.16 % at 5.5 GHz and 0.06 % at 3.45 GHz. The push bench steps at most 1 ps. The whole bench steps at most 10 ps, because none of its figures is a frequency, and a design run at tt gave the same start-up time, division error and rejection (within 0.002 dB) as at 4 ps in 56 % of the CPU time.

A point lasts 30 ns, plus 2 ns for every bank unit that its code step turns off and 60 ns per volt of tuning step (benches/dwell.inc), because a unit turned off reads the frequency low for about 100 ns (section 5.1). The tune bench therefore climbs the codes at 0.2 V, where a low reading would widen the overlap, after one 170 ns point at code 0, and turns most units off in its 1.2 V leg, where a low reading narrows it. The edges bench gives its step to code 0 about 170 ns.

The table lists the benches with the run time of each run in the CI run of section 2, taken from the files of each run's folder. Each run is one ngspice process on one core, and eight runs shared the eight cores. The shell counted 11,917 CPU-seconds for the whole of `make check` (3.3 core-hours), and the CI run took 34 minutes 10 seconds. The first CI run took 4301 s and about 22,800 CPU-seconds.

| Bench | Rows | What it runs | Runs in CI | Seconds a run | Seconds in all |
|---|---|---|---|---|---|
| push | pushing, supply_current | codes 0 to 3 at both tuning ends to find 4.8 GHz (0.48 us at 4 ps), then that setting held for 0.77 us at 1 ps with a 50 mV vdd step at 570 ns and two windows of 500 cycles | 3 corners | 1230 to 1262 | 3722 |
| tune | tune_low, tune_high, tune_overlap and their mismatch rows | code 11 at 0.2 V after a 200 ns settle, codes 0 to 10 at 0.2 V, then 11 to 0 at 1.2 V (1.16 us) | 3 corners and 10 mismatch samples at tt | 326 to 370 | 4576 |
| edges | tune_low_temperature, tune_high_temperature | code 11 at 0.2 and 1.2 V after a 200 ns settle, then code 0 at 1.2 and 0.2 V (0.55 us) | 3 corners at -40 and 85 C | 155 to 169 | 969 |
| whole | startup, function, psrr | power-down release at code 11 and vtune 0.2 V, flat window at 300 to 400 ns, then one period of 20 mV, 1 MHz ripple on the source (1.4 us) | 3 corners | 274 to 316 | 885 |
| channels | function_typical | 12 codes at 5 tuning voltages, 40 ns a point after a 200 ns settle (2.56 us) | tt | 742 | 742 |
| divide | divide2, divide4, divide_span_low, divide_span_high | codes 11 and 0 at both tuning ends with the /2 and /4 outputs counted over the tank's windows (0.53 us) | 3 corners | 205 to 229 | 661 |
| pnoise | phase_noise (stretch) | .ac search for 4.8 GHz, .noise at the tank, 200 ns transient for the swing | tt | 196 | 196 |
| loop | phase_margin | .ac of the regulator loop broken between tap and feedback, with the bias block and a current-sink load | 3 corners at 0.5 and 8 mA | under 1 | 3 |
| span | span_high (signoff/rostank_vco.toml) | code 0 at 1.2 V from power-down release, with the regulator, the bias block and the divider's input (0.22 us) | 3 corners at -40 and 85 C | 58 to 64 | 363 |
| Sum | | | | | 12,117 |

The main job (benches/main.sp) and the bank unit run (benches/bank_unit.sp) are benches of signoff/rostank.toml that no row uses, so `signoff run` leaves them out and `make` runs them through `signoff sim`.

### 6.2 Tests

`make test` runs the tests of the project's own measurements (tests/). The frequency-step measurement of the push bench (scripts/frequency_step.py) is checked on a tank signal with a known 62 ppm step in both directions and both supply directions, on a signal with no step, and on a missing, garbled, unequal or too short input, each of which must fail. The bench includes that pick a point's frequency, a code's range, the channels reached, the start-up time, the 1 MHz ripple and the division ratio are each run in ngspice on behavioural signals with known answers, with worst values given in both orders. The point lengths of benches/dwell.inc are checked on code sequences whose steps turn known numbers of units on and off, and a missing setting must print nothing.

### 6.3 Planted faults

The configuration holds one planted fault so far, tests/faults/miller_one_unit.patch. It edits the regulator's schematic to place the outer Miller capacitor as one unit instead of three, and `signoff run` must see phase_margin fail with it. The other three planted faults wait for the parts they test (signoff/pending).

## 7 Open items

signoff/pending lists every row, part and planted fault that is not met or not built, each with its reason. Pushing at ss_cold is missed, and the bench that reads it is to be rebuilt to measure the settled step. CI took 34 minutes and 3.3 core-hours against its aim of 30 minutes and 3 core-hours. The real-number model, the band-select logic and its flow, the layout of rostank_vco, three of the four planted faults, the corner crossings and the datasheet are not built yet, so the model, logic and flow rows are pending and every figure above is from the schematic. Design failures met on the way are kept in doc/failures.md, and the review of the plan in doc/design_review.rst.
