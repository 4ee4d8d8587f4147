<!-- ---------------------------------------------------------------------
     README.md  rostank wideband LC VCO for SKY130
     --------------------------------------------------------------------- -->

# rostank

rostank is a wideband LC VCO hard IP on SKY130 for the IEEE 802.15.4 radio of a wireless microcontroller. One complementary cross-coupled oscillator covers 3.45 to 4.99 GHz, tuned by a 4-bit binary MIM bank (codes 0 to 11) and an inversion-mode MOS varactor on the vtune pin, on a 1.66 nH coil outside the drawn core. The core runs from its own 1.45 V regulator, which rejects the noisy 1.8 V rail that the IP shares with the MCU's logic and also powers the core down. A CML divide-by-2 loads the tank and gives the 2.4 GHz band in I and Q, and a TSPC divide-by-2 after it gives the sub-GHz bands at a quarter of the VCO frequency. A real-number SystemVerilog model gives the frequency against code, tuning voltage, supply and temperature, with coefficients fitted to the transistors at each corner, and its channel table feeds the band-select logic, which turns a channel number into the bank code and a tuning target.

## 1 Block diagram

The diagram shows the signal path and the supplies.

```
 vdd 1.8 V (shared) --+----------------------+--------------------------+
                      |                      |                          |
 ibias 20 uA --> rostank_bias --10 uA-->  rostank_ldo (vref 0.8 V, pd)  |
                      |  \                   | vreg 1.45 V              |
                      |   \--210 uA--> rostank_vco  core | bank (code[3:0]) | varactor (vtune)
                      |                      | tankp / tankn <==> rostank_inductor (1.66 nH, Q 10), leads and bank trunk
                      +------20 uA------> rostank_cml_div2 (AC coupled, bias from vreg)
                                             |-- out2p, out2n (I), out2qp, out2qn (Q)
                                         rostank_cml2cmos
                                             |
                                         rostank_tspc_div2 -- out4
```

Every block of the diagram is drawn by its own Magic script and simulated as its extracted layout (section 5.4): rostank_vco (core, bank and varactor), rostank_ldo, rostank_bias, rostank_cml_div2, rostank_cml2cmos and rostank_tspc_div2. The coil, its leads and the bank trunk are estimates in a netlist of their own, and the six blocks are not yet assembled into one cell.

## 2 Results

The table below holds every locked row and the project's own rows with the limit and the worst figure at each corner, from one run of `.ci/run` (`make check`) on a clean clone of commit 1a4f9d1, with an empty HOME and PATH limited to the system's folders. It took 27 minutes 46 seconds on 8 cores and 11,000 CPU-seconds (3.06 core-hours). signoff/rostank_vco.toml and the five blocks' own configurations (section 5.4) ended in SIGNOFF PASS. signoff/rostank.toml ended in SIGNOFF OPEN, because four of the project's own rows are not met (psrr_10mhz, psrr_30mhz, device_stress and device_stress_cold_high_supply), and these four are the only rows of signoff/pending (section 7). Every row of the specification is met. The Netlist column says what was simulated. "Extracted IP" means that every block is its extracted layout, with the coil, its leads and the bank trunk as the estimates of section 5.4 (the sign-off calls these netlists "configured"). The tt column of a mismatch row is the worst of its 10 samples, and a temperature, supply or load row gives the worst of its settings. The run before it, of commit af522e5, simulated the same circuits with the whole bench at 10 ps. It gave the same verdicts in 33.5 minutes and 13,103 CPU-seconds (3.64 core-hours), more than the 3.5 core-hours that CI may use, because the whole bench now runs at ten settings over two ripple periods, so the whole bench went to 20 ps (section 6.1). Its figures differ from the table's by at most 0.24 MHz in frequency (1.15 MHz in one mismatch sample), 0.01 dB in rejection, 0.008 MHz/V in pushing, 0.014 percentage points in model_table and 5 mV in device_stress_cold_high_supply (94.92 mV there). The run of commit 53f0958, which after 1a4f9d1 changes only comments, documents, the reasons of the pending rows and the context of a fault patch, gave the same verdicts in 26.7 minutes and 10,426 CPU-seconds (2.90 core-hours), with figures within 1.2 MHz of the table's (tune_high at ff_hot), and device_stress and rejection within 0.01 mV and 0.01 dB of it. The run of commit 5c942c3, which after 53f0958 changes only this README's bench table, gave the same verdicts in 28.1 minutes and 11,191 CPU-seconds (3.11 core-hours), with device_stress_cold_high_supply at 94.92 mV, as in the run of af522e5. The runs are not bit for bit repeatable. Between the runs of commits e80fa06 and 33b93ec, which simulated the same circuits, frequencies moved by up to 0.11 MHz, pushing by up to 0.0014 MHz/V and device_stress at ss_cold from 100.4 to 101.4 mV. Earlier clean-clone runs were of the regulator before its mend for rejection at 1 MHz (section 5.2). The last of them, of commit 505c56d on another 8-core machine, took 19.1 minutes and 7,120 CPU-seconds (1.98 core-hours) with the same verdicts, when the whole bench ran at three settings over one ripple period; device_stress read 103.0 mV at ss_cold.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| tune_low | at most 3450 MHz | 3160.4 | 3012.4 | 3317.9 | extracted IP | met |
| tune_high | at least 4990 MHz | 5228.8 | 5197.9 | 5257.6 | extracted IP | met |
| tune_overlap | at least 0 MHz | 62.34 | 50.93 | 71.26 | extracted IP | met |
| tune_low_mismatch | at most 3450 MHz | 3161.2 |  |  | extracted IP | met |
| tune_high_mismatch | at least 4990 MHz | 5225.3 |  |  | extracted IP | met |
| tune_overlap_mismatch | at least 0 MHz | 62.15 |  |  | extracted IP | met |
| tune_low_temperature | at most 3450 MHz | 3164.2 | 3022.2 | 3317.9 | extracted IP | met |
| tune_high_temperature | at least 4990 MHz | 5195.4 | 5140.3 | 5260.3 | extracted IP | met |
| pushing | at most 6 MHz/V | 0.325 | 0.270 | 0.235 | extracted IP | met |
| psrr | at least 20 dB | 23.87 | 24.00 | 23.94 | extracted IP | met |
| psrr_temperature | at least 20 dB | 22.99 | 22.08 | 23.94 | extracted IP | met |
| phase_margin | at least 50 deg | 65.30 | 64.23 | 65.72 | extracted IP | met |
| startup | at most 500 ns | 86 | 136 | 32 | extracted IP | met |
| function | at most 0.05 % | 4.6e-14 | 5.2e-4 | 7.4e-4 | extracted IP | met |
| function_typical | at most 0 | 0 |  |  | extracted IP | met |
| divide2 | at most 0.05 % | 2.2e-3 | 1.1e-3 | 9.9e-4 | extracted IP | met |
| divide4 | at most 0.05 % | 1.1e-3 | 6.5e-4 | 1.1e-3 | extracted IP | met |
| divide_span_low | at most 3450 MHz | 3160.2 | 3011.7 | 3317.9 | extracted IP | met |
| divide_span_high | at least 4990 MHz | 5227.4 | 5195.8 | 5258.3 | extracted IP | met |
| supply_current | at most 10 mA | 6.02 |  |  | extracted IP | met |
| phase_noise | at most -100 dBc/Hz (stretch) | -115.5 |  |  | extracted IP | stretch, estimate |
| model_agreement | at most 0.5 % | 0.321 | 0.195 | 0.304 | extracted IP against the model | met |
| model_channels | at most 0 | 0 | 0 | 0 | model | met |
| logic_bench | at most 0 | 0 |  |  | model in Icarus, tables of the three corners | met |
| logic_reset | at most 0 | 0 |  |  | RTL in Icarus | met |
| flow_setup | at least 0 ns | 3.79 |  |  | routed, slow and fast libraries | met |
| flow_hold | at least 0 ns | 0.249 |  |  | routed, slow and fast libraries | met |
| flow_violations | at most 0 | 0 |  |  | routed | met |
| flow_derate | at least 5 % | 5 |  |  | routed | met |
| divide2_cold_high_supply | at most 0.05 % |  | 1.1e-3 |  | extracted IP | met |
| divide4_cold_high_supply | at most 0.05 % |  | 2.1e-3 |  | extracted IP | met |
| psrr_slow_hot_high_supply | at least 20 dB |  | 21.99 |  | extracted IP | met |
| power_down_current | at most 2 uA | 5.3e-3 | 1.3e-4 | 1.59 | extracted IP | met |
| model_table | at most 0.05 % | 0.0126 | 0.0075 | 0.0101 | model | met |
| model_temperature | at most 0.5 % | 0.150 | 0.283 | 0.116 | extracted IP against the model | met |
| model_supply | at most 0.5 MHz/V | 0.0037 | 0.0037 | 0.0013 | extracted IP against the model | met |
| device_stress | at most 50 mV | 69.80 | 90.21 | 68.06 | extracted IP | not met, pending |
| device_stress_cold_high_supply | at most 50 mV |  | 89.93 |  | extracted IP | not met, pending |
| gain_margin | at least 10 dB | 12.70 | 14.12 | 11.46 | extracted IP | met |
| psrr_10mhz | at least 20 dB | 18.20 | 20.86 | 16.67 | extracted IP | not met, pending |
| psrr_30mhz | at least 20 dB | 18.39 | 22.38 | 15.81 | extracted IP | not met, pending |
| span_high (rostank_vco) | at least 4990 MHz | 5190.9 | 5136.9 | 5255.2 | extracted IP | met |

The push bench held code 1 at 4817.8 MHz (tt), code 0 at 4771.8 MHz (ss_cold) and code 1 at 4776.7 MHz (ff_hot), and its two windows after the supply step agreed within 0.062 MHz/V at every corner (section 6.4). The tune bench reads the high edge slightly low, because its 1.2 V leg follows code steps that turn units off (section 6.1). The phase noise figure is an estimate from .noise at the balanced operating point and the tank's charge swing, because ngspice has no periodic noise analysis. The locked row psrr_temperature reads the whole bench at -40 and 85 C at each corner. The rows divide2_cold_high_supply, divide4_cold_high_supply and psrr_slow_hot_high_supply are the project's own, kept from the crossing runs (section 6.6), and so are power_down_current (section 5.2), model_table, model_temperature and model_supply (section 5.5), gain_margin, psrr_10mhz, psrr_30mhz, device_stress and device_stress_cold_high_supply (section 6.7), and the five blocks' rows ldo_phase_margin, bias_currents, cml_divide2, converter_levels and tspc_divide2 (section 5.4), which the next table gives. The model rows compare the model with the extracted IP at each corner, and the logic and flow rows run once, with their own corners. The rostank datasheet (doc/datasheet.rst) gives the pins, operating conditions, electrical characteristics at each corner, tuning curves, start-up, the channel table, the regulator's margins, rejection and load step, power-down current, the phase-noise estimate and the layout.

Each of the five blocks drawn besides the core has a configuration of its own, which checks its DRC and LVS and holds one row of the project's on the block alone, at the IP's three corners, with its neighbours extracted. The table gives each row's worst figure at each corner and the block's area (CI run of section 2, extracted blocks).

| Configuration | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| rostank_ldo | ldo_phase_margin | at least 50 deg | 65.30 | 64.23 | 65.72 | 34,510 um2 |
| rostank_bias | bias_currents | at most 10 % | 7.34 | 7.26 | 7.66 | 20,679 um2 |
| rostank_cml_div2 | cml_divide2 | at most 0.05 % | 1.3e-3 | 1.3e-3 | 1.3e-3 | 3,294 um2 |
| rostank_cml2cmos | converter_levels | at most 10 % | 0.61 | 7.94 | 1.34 | 1,657 um2 |
| rostank_tspc_div2 | tspc_divide2 | at most 0.05 % | 1.2e-3 | 7.9e-3 | 8.2e-4 | 1,084 um2 |

## 3 Set-up and use

The project needs the SKY130 PDK (sky130A under $PDK_ROOT), ngspice, xschem, Magic, Icarus Verilog, the stock OpenROAD flow (OpenROAD and Yosys, with its scripts under $FLOW_HOME), python3 with pytest, numpy and matplotlib, make, and the sign-off command `signoff`. `signoff` is the project's sign-off tool. It runs the benches at every corner and mismatch sample, checks each drawn block's DRC and LVS, holds each figure to its limit, and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all set-up and work on a fresh machine.

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic, draws and extracts the six blocks, and runs the whole IP at the typical corner (code 5, vtune 0.7 V) through `signoff sim`, printing frequency, swing, vreg and supply current |
| `make check` | runs the tests of the project's measurements, draws and extracts the six blocks, then runs `signoff run` on the seven configurations in signoff/ side by side, and prints each one's log once all are done |

Both take the kit from $PDK_ROOT with the sign-off's own model files, so `make` and the sign-off agree on a figure. `.ci/run` installs what is missing from Debian's packages (python3-pytest, python3-numpy and python3-matplotlib where the first python3 on PATH lacks one of them, Magic and Icarus Verilog where they are absent), stops if OpenROAD, Yosys or the stock flow is missing, and calls `make check`. Other targets are `make netlist`, `make layout` (the GDS of every drawn block under build/layout), `make extract` (their extracted netlists), `make layout-png` (the pictures in section 5.4, with $PYTHON_EXE's KLayout module), `make layout-NAME`, `extract-NAME` and `png-NAME` for one block, `make test`, `make signoff`, `make bank-unit` (the block run of one bank unit), `make model-tables` (the model's committed coefficient tables and the band table, section 5.5), `make logic` and `make flow` (the band-select benches and its stock flow, section 5.6) and `make plots RUN=FOLDER LABEL=...` (the datasheet's figures from a run's logs).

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
| out2p, out2n | output | CML /2 output, I, at most 20 fF of load each |
| out2qp, out2qn | output | CML /2 output, Q, at most 20 fF of load each |
| out4 | output | CMOS /4 output, at most 50 fF of load |

## 5 Design

### 5.1 Oscillator

The core is a pfet_01v8 pair (80 um, L 0.15) cross-coupled at DC with its sources on vreg, and an nfet_01v8_lvt pair (40 um) cross-coupled through 0.4 pF MIM capacitors with its gates biased through res_high_po from a 210 uA diode. The diode is one 4 um finger of the pair's, so each pair device is ten times it. The core current is therefore set by ibias and not by vreg, and the tank's common mode settles at vreg less the pfet's source-gate voltage. The tank coil is a lumped 1.66 nH differential inductor with a series loss for Q 10 at 4.5 GHz (spice/rostank_inductor.spice). It is kept outside the drawn core, and the kit has no inductor model, so it is a plain L and R. The first cut used 2.0 nH, and the first drawn core 1.78 nH. The drawn core carries more capacitance than the schematic's estimate (section 5.4), and the leads and the bank's trunk add inductance (section 5.4), none of which scales with the coil, so the coil was lowered twice to center the tuning range between its two limits. The core's bias went from 150 to 210 uA once the trunk's series loss was in the netlist, because that loss sits in series with the whole bank and lowered the code-11 loop gain at ss and 85 C from 1.25 to 1.03 (section 6.5).

The bank holds 15 binary-weighted units in four bits. Each unit is a pair of 8.8 x 8.8 um cap_mim_m3_1 capacitors with one nfet_01v8_lvt switch (36 um) between them, and every unit is its own instance so that mismatch is drawn per unit. Switch gates are driven from vreg. An off unit's nodes are biased at 0.70 V from a vreg divider through res_high_po, and a transmission gate per bit connects the bias line to that divider or to ground.

The varactor is a pair of inversion-mode nfet_01v8_lvt devices (120 um, L 0.5) with source and drain on vtune, coupled to the tank through 2.1 pF MIM capacitors. Their gates sit at 1.2 V from a 1.4 kOhm vreg divider through 2.95 kOhm res_high_po resistors, so the C-V step lies inside 0.2 to 1.2 V of vtune whatever the tank's common mode. Higher vtune gives a higher frequency.

The first cut carried estimated wire loads of 130 fF from each tank node to ground and 5 fF across it (70 fF differential). The drawn core replaced them with its extracted capacitance. What the extraction leaves out is estimated by hand and placed beside the coil in spice/rostank_inductor.spice, which rostank and the frequency testbench both place: the coil's leads outside the cell (rostank_coil_leads) and the bank's own trunk inside it (rostank_trunk), section 5.4.

The code-0 tank capacitance was itemized on the first cut (2.0 nH, estimated wire loads) at tt, code 0 and vtune 1.2 V, from the AC admittance of each block through a 0 V source at 5.4 GHz. That run was a design run outside the committed benches. The table compares it with the budget.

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

rostank_ldo regulates 1.45 V from the 0.8 V reference with a res_high_po divider. Its error amplifier has two stages (an nfet_01v8_lvt input pair of W 16 L 0.8 with a pfet mirror, then a non-inverting stage that drives the pass gate with 120 uA of pull-up), and the pfet_01v8 pass device (960 um at L 0.18, nf 96) sits inside the nested Miller loop. The outer Miller capacitor runs from vreg to the first stage's output and the inner one from vreg to the pass gate, so the output pole splits and stays above the 13 to 14 MHz crossover at 0.5 mA. The outer capacitor is five 10 x 10 um MIM units. It was three, but with the drawn core's 2.64 pF of decoupling on vreg the gain margin at ff_hot and 0.5 mA fell to 9.2 dB. The output carries 5.5 pF of MIM decoupling, and the drawn core 2.64 pF of MOS decoupling beside its pairs. Rejection at 1 MHz follows the loop gain at 1 MHz, which is least with slow transistors, high capacitors and 85 C, because the input pair runs at a fixed current and the high capacitors add to the outer Miller capacitor. The input pair therefore has a W/L of 20 (it was W 10 L 1), for 1.4 dB more loop gain there. The pull-up's bias line pbias carries 4.2 pF to ground (CPB to vss, and the kick capacitor CKB to its driver's output pdk, which sits at vss while the regulator runs), so that above a few megahertz the pull-up's current follows vdd and carries the pass gate with it. That adds 0.7 dB at 1 MHz and about 6 and 12 dB at 10 and 30 MHz, which the higher crossover would otherwise lower at 30 MHz (Design failures, section 20). Power-down pulls the pass gate to vdd, discharges vreg and turns every current off. It also holds the second stage's mirror node at vss, because otherwise the leakage of the switch that opens that stage is mirrored six times onto the pass gate. The pass device was first 800 um at the minimum length of 0.15 um, and in power-down it leaked 32 uA at ff_hot with its gate at vdd and vreg held at vss. At L 0.18 a single device leaks 300 times less (0.11 against 35 uA at ff, 85 C and 1.98 V, design runs), and the width grew with the length to keep the dropout. The longer gate lowered the loop's gain margin at 0.5 mA and ff_hot from 5.6 to 3.6 dB in the loop bench of that time, which left the input device's gate off the break point and overstated the margins (section 6.7). At release, MIM kick capacitors from the power-down inverters move the slow bias nodes close to their working levels. The bias block's 10 uA alone takes about 100 ns to charge the regulator's ibias node at -40 C, and the pull-up bias pbias as long. With the drawn regulator the pass gate floated near 0.7 V through that interval, vreg ran up to 1.5 V (1.9 V at ff_hot) and then fell to 0.96 V when the bias arrived, and the core stopped for 20 ns. A 15 x 15 um kick capacitor from pdb lifts ibias at release, the pbias kick capacitor CKB is 38 x 38 um against CPB's 25 x 25 um, and the pmos bias diode takes 20 uA, so that vreg's 10 ns average settles within 1 mV 174 ns after release at tt, 256 ns at ss_cold and 180 ns at ff_hot, and vreg peaks at 1.50, 1.48 and 1.61 V on the way (design runs of the extracted IP at code 0 and 0.7 V). Before CPB and the larger CKB it took 150, 215 and 145 ns. CKB's plate has a driver of its own: an inverter from pd gives pda, and a second inverter from pda drives pdk with a fast nfet (W 4 L 0.15) and a weak pfet (W 0.42 L 4). At release pdk falls 1.6 to 2.7 ns after pd (pdentry bench, CI run of section 2) and kicks pbias down. At entry pdk rises over about 700 ns, so that MSP holds pbias at vdd, where a plate on pd itself would lift pbias past vdd before pdb falls (section 6.7).

rostank_bias takes the 20 uA from the ibias pin and hands each block its own current through cascoded pfet mirrors: 10 uA to the regulator, 210 uA to the core and 20 uA to the CML divider. Each block sinks its current in its own diode-connected nfet. Power-down turns every output off. The core's twenty-one mirror units load the pfet mirror's gate line, so its power-down kick capacitor is 44 x 44 um. The inverters that drive the block into power-down have slow edges (W 0.42, L 8) and its mirror nodes are held at vss there, because fast edges through the kick capacitors drove the mirror devices up to 0.46 V beyond the supply at entry (section 6.7). The regulator's bias node carries a 0.4 pF MOS capacitor, which holds it above vss when the bias block's cascode gate is kicked down at release.

### 5.3 Prescaler

rostank_cml_div2 is an AC-coupled CML master-slave divider on the 1.8 V rail with 0.8 mA per latch, mirrored from its 20 uA. Its inputs connect to the tank through 4 x 4 um MIM capacitors (about 35 fF) and are biased at 0.95 V from vreg. The clock pair's gate charge moves with vdd, and the small coupling capacitors keep that charge from the tank, which is the largest path of supply pushing (section 6.4). The master gives the I outputs and the slave the Q outputs. rostank_cml2cmos is a self-biased, AC-coupled nfet_01v8_lvt differential amplifier with two inverters, and rostank_tspc_div2 is a nine-transistor TSPC divider with an output driver. Power-down stops the CML and converter currents, forces every TSPC node to a defined level and drives out4 low.

### 5.4 Drawn blocks

Each block is drawn by one short Magic script in layout/, which places the kit's device generators and draws every wire as plain boxes and vias with the primitives of layout/draw.tcl. `make layout` writes each block's GDS under build/layout, and `make extract` its extracted netlist. Every block has zero DRC errors in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, wires every tap, and sits in a tied p+ guard ring. Each block's rails are sized from the kit's electromigration limits, with the arithmetic beside them in its script, and each script estimates the wire resistance that extraction leaves out. Only the coil's leads and the bank trunk exceed the 0.5 Ohm at which an estimate is placed in the netlist. The table gives each block's size (signoff's NAME.area_um2 figures, in the CI run of section 2).

| Block | Width | Height | Area |
|---|---|---|---|
| rostank_vco | 167.7 um | 267.9 um | 44,927 um2 |
| rostank_ldo | 164.0 um | 210.4 um | 34,510 um2 |
| rostank_bias | 122.4 um | 168.9 um | 20,679 um2 |
| rostank_cml_div2 | 58.4 um | 56.4 um | 3,294 um2 |
| rostank_cml2cmos | 33.4 um | 49.7 um | 1,657 um2 |
| rostank_tspc_div2 | 36.6 um | 29.7 um | 1,084 um2 |
| Six blocks | | | 106,151 um2 |

The sum leaves out the coil, which stays outside the IP, and the wiring between the blocks, which the assembled IP will add.

#### 5.4.1 Core

rostank_vco (core, bank and varactor) is drawn by one Magic script, layout/rostank_vco.tcl, which places the kit's device generators and draws every wire as plain boxes and vias. `make layout` writes build/layout/rostank_vco.gds. The cell measures 167.7 by 267.9 um (44,927 um2, signoff's rostank_vco.area_um2, against 43,062 um2 before the rails, the decoupling and the guard ring). It has no DRC error in the kit's KLayout deck or in Magic's full rules, and it matches its schematic in LVS.

The tank's axis runs vertically through the cell. tankp lies to its left and tankn to its right, each on a 4 um metal5 trunk that leaves the top edge for the off-core coil. The bank sits on trunks of its own (bankp and bankn, 12 um of metal5 over 9 um of metal4, joined by a via4 bar between every two units), which leave the top edge beside the tank's and meet the coil's leads outside the cell. The fifteen bank units sit along the axis, each with its switch on the axis between its two unit capacitors, whose top plates land on the bank trunks. The switches alternate in orientation within each bit, so that each tank side carries the same switch diffusion. Position p from 1 to 15 holds a unit of bit 3 less the number of trailing zeros of p, so each bit's units lie symmetrically about the centre unit. The units' bias resistors run outwards to their bit's bias lines at both edges, and each bit's code inverters and bias switches sit at the left edge beside one of its units. The varactor is mirrored about the axis above the bank, and the core sits at the top. Each cross-coupled pair is one interdigitated row of two-finger units with a dummy finger at each end, and the nfet pair's coupling capacitors and bias resistors are mirrored on either side. Each pair's source strap runs between its two drain straps, its gate buses alternate above and below, and both supply rails run down over both pairs, so that the two tank sides see the same metal.

Every MOS device's ring is wired in metal, the p-taps to vss and the n-wells to vreg, and the script writes no GDS while a device lacks its tie, because LVS ties every body to the substrate and cannot see a floating tap. A tied p+ guard ring runs round the cell. The poly resistors have no ring, which res_high_po does not need. Two nfet_01v8 MOS capacitors (W 42, L 4, nf 7 each) beside the pairs give 2.64 pF from vreg to vss at tt and 1.45 V, so that the core's ripple at twice the tank frequency closes inside the cell.

The vreg and vss rails leave the top edge between the tank trunks, as 5.6 um metal4 with via arrays, and every source and drain column has three via1 cuts. They are sized for 4 mA, the core's highest planned current in the worst mismatch sample, with an electromigration margin of 2, from the average current limits at 90 C and the sheet and via resistances of the kit's technology LEF. The layout script gives the arithmetic beside each rail, and the table sums it. With the core bias at 210 uA the balanced core current is at most 3.46 mA (fast transistors with high resistors and capacitors, core current bench).

| Rail | Metal4 | Via3 cuts | Via2 cuts | Drop at 4 mA | Least electromigration margin at 4 mA |
|---|---|---|---|---|---|
| vreg | 5.6 x 11.3 um | 26 | 72 | 1.8 mV | 3.5 (via1) |
| vss | 5.6 x 19.5 um | 26 | 42 | 2.3 mV | 2.2 (via1) |

`make extract` prints the capacitance of each tank side to the rest of the cell and of the nodes behind its MIM capacitors (scripts/tank_balance.py, with tests), and fails when either pair differs by more than 1 %. The tank sides (tankp with bankp against tankn with bankn) extract to 370.6 and 370.5 fF, 0.03 % apart, and the nodes behind the capacitors to 523.6 and 522.6 fF, 0.20 % apart. Before the switches alternated, the nodes behind the capacitors differed by 7.9 %.

Magic extracts no inductance or wire resistance, so the leads and the bank's trunk are estimated by hand with Grover's formulas for straight rectangular bars and parallel bars (Grover, Inductance Calculations), and placed as series L and R in spice/rostank_inductor.spice with the derivation in its comments. The loop inductance of a pair of bars is 2 (Ls - M), and each side carries Ls - M. The resistance takes the metal's skin depth at 4.5 GHz (1.39 um in metal5, a factor of 1.49 over DC). The coil's tap stays at the top edge beside the core and the varactor, which hold most of the tank's capacitance at code 0, where the high edge has the smaller margin.

| Estimate | Geometry | Loop inductance | Resistance a side at 4.5 GHz |
|---|---|---|---|
| Coil leads (rostank_coil_leads) | 50 um of 12 um metal5 at a 22.4 um pitch, outside the cell | 33.8 pH | 0.177 Ohm |
| Bank trunk (rostank_trunk) | 73.1 um branch, 16.3 um jog and 82.4 um of metal5 on metal4, from the coil tap to the bank's middle | 130.1 pH | 0.521 Ohm |

The leads must be drawn 12 um wide in the assembled IP for this estimate to hold. With 4 um leads and a 6 to 8 um unstrapped trunk (0.53 and 1.07 Ohm a side) the core stopped at code 11, 0.2 V, ss and 85 C.

Figure 1 shows the drawn core (`make layout-png`).

![Figure 1: drawn rostank_vco](doc/rostank_vco_layout.png)

Every bench that holds rostank_vco simulates its extracted netlist. `make extract` flattens the GDS in Magic, extracts its capacitance (scripts in layout/), and merges the parallel fingers of each device into one instance with the summed width and junctions and the finger count as nf, as the schematic writes them (scripts/merge_fingers.py, with tests). Magic writes each finger apart, about 190 transistors against the schematic's 52, which doubled every bench's run time. The sign-off checks that this netlist matches the schematic and holds at least half of Magic's own capacitance. A span run at tt and 85 C read 4878.4 MHz from the merged netlist against 4876.5 MHz from Magic's own, in 68 s against 127 s (2.0 nH, design runs). The extraction holds 2000.1 fF of wiring in all (signoff's rostank_vco.wiring_fF, CI run of section 2), against 1709.9 fF before the rails, the decoupling, the guard ring and the bank's own trunks.

The next table and paragraph describe the first drawn core, before the rails, the decoupling and the bank's own trunks, at 1.78 nH. The table compares the tuning edges of the schematic, with the coil's 13.4 fF leads but no other wire estimate, with the extracted core, from tune runs at 1.78 nH. The schematic figures are from `signoff sim signoff/rostank.toml tune --schematic --samples 0`, and the extracted ones from the CI run of commit 97d3330, both with the tune bench at 8 ps and the regulator's first pass device.

| Corner | Code 11 at 0.2 V, schematic | Code 11 at 0.2 V, extracted | Code 0 at 1.2 V, schematic | Code 0 at 1.2 V, extracted |
|---|---|---|---|---|
| tt | 3356.9 MHz | 3180.7 MHz | 6440.1 MHz | 5232.5 MHz |
| ss_cold | 3185.1 MHz | 3031.4 MHz | 6450.5 MHz | 5212.0 MHz |
| ff_hot | 3537.8 MHz | 3336.4 MHz | 6445.3 MHz | 5256.8 MHz |

At tt the extracted wiring adds 176.6 fF of differential tank capacitance at code 0 (343.1 against 519.8 fF, from the two frequencies and 1.78 nH) and 143.8 fF at code 11, against 65 fF for wiring in the code-0 budget of section 5.1. The tank nodes themselves extract to about 70 fF a side (54 fF to vss and vreg, 12.7 fF from tankp to tankn), less than the first cut's estimate. The rest sits in the bank and the varactor. Each bank switch node carries 14.5 fF besides its unit capacitor (6.1 fF across the switch inside the generated device, 5.0 fF to vss, 2.7 fF to the gate lines), which adds about 200 fF a side through the off units at code 0, and the varactor's gate node carries 40 fF, mostly the bottom plate of its 32 um coupling capacitor. This breakdown was read from Magic's extracted netlist at 2.0 nH, and the share of each part in the frequency is a hand estimate.

#### 5.4.2 Regulator and bias block

rostank_ldo places its devices in four rows (the input stage and bias nfets, the power-down switches, the pfet mirror and bias, and the twelve pull-up units) and three rows of MIM capacitors (the outer Miller capacitor, the pbias kick with CPB and the inner Miller capacitor, and the decoupling with the ibias kick), with the 96-finger pass device at the top. Each device's terminals drop to metal3 tracks in a channel beside its row, and the tracks run to metal4 spines at the right edge, where every pin leaves. The input pair (W 8 units, D M1 M2 M2 M1 D) and the first stage's mirror (W 2 units, D M3 M4 M4 M3 D) are common-centroid with tied-off dummies, at their rows' ends nearest the spines, so that n0, n1 and the feedback net stay short. The pass device's rails carry 8 mA with an electromigration margin of 2 (a 5 um metal4 spine, a 4 um metal3 strap over a 4 um metal2 strap, 1.6 mV of drop at 8 mA). The track order keeps pd apart from pdb and n0 apart from n1, because the first extraction coupled them by 9 and 28 fF, and keeps the pbias kick's driver nets pda and pdk apart from pd and from the second stage's input x. With its extracted wiring the regulator's phase margin is 64.2 to 66.3 degrees (ldo_phase_margin).

rostank_bias draws its nfet mirror as W 2 L 4 units in the order D MN1A MN0A MN2 MN0B MN1B D, so that the input diode, the pmos reference feed and the cascode feed share one centroid. Its pfet mirror is one diffusion of twenty-six W 40 units, each two 20 um fingers about a shared drain, with the core's twenty-one units split ten and eleven about the others and the regulator's unit in the middle, so that every output shares the input's centroid. The cascodes follow the mirror's order. The rails are 2 um metal4 spines, and a 3 um vdd strap over the pfet mirror's source columns keeps the far units' drop near 0.1 mV. The bias bench (benches/bias_mirror.sp) feeds each output into the extracted regulator, core and divider, and reads each current against its design value. Its worst error is 7.3 to 7.7 % (bias_currents, at most 10 %).

#### 5.4.3 Prescaler

rostank_cml_div2 draws the master latch left of its axis and mirrors it for the slave, so that the I and Q outputs see the same wiring, with both clock buses of equal length. The coupling capacitors are mirrored about the axis with their top plates on the tank, which enters on metal5 above them. The loads are res_high_po at W 1.41 and L 1.7 (693 Ohm), because the kit's generators draw that resistor in fixed widths only. The rails are 2.4 um on two metal layers (0.48 Ohm on vss, 0.31 Ohm on vdd) and the output buses 0.8 um. The extracted inputs carry 2.851 fF each, and the clock nodes behind the coupling capacitors 12.38 and 12.51 fF (1.06 % apart, under 0.08 fF at the tank). The divider bench (benches/cml_div2.sp) drives the extracted divider at 5.3 GHz with the tank's smallest swing at the top of the range (1.235 V differential peak) through 332 Ohm a side, with the extracted core on vreg, and counts its I and Q outputs against half the drive (cml_divide2, at most 0.05 %).

rostank_cml2cmos and rostank_tspc_div2 are drawn as a row of nfets and a row of pfets facing one middle channel of metal3 tracks, with the rails on metal3 outside the rows and each nfet below the pfet on its gate. The first layouts, with a gate channel on each side of both rows, loaded the converter's amplifier output with 11.6 fF and the TSPC clock node with 13 fF against estimates of 1 and 2 fF, and neither block worked at ss_cold. The column layout halved that wiring, and the TSPC stages and the converter's first inverter were widened (Design failures, section 19). The rails are 1 um of metal3 (1.4 and 1.6 Ohm, under 1 mV at the 1.17 mA that both blocks draw at ff_hot). The converter bench (benches/cml2cmos.sp) drives the extracted converter with the /2 output's smallest swing (0.909 V differential peak-to-peak at 2.7 GHz, above every corner's highest /2 frequency) behind the divider's 0.7 kOhm loads, with the extracted TSPC divider as its load, and reads how far its output stops short of each rail (converter_levels, at most 10 %). In the IP the converter's clock is high for 56 % of each period at ss_cold, a duty that the converter bench's ideal drive does not give (52.7 %), and the first clean-clone run with every block extracted found the TSPC divider stopped at 5196 MHz there, because both of its evaluating stages work in the short phase. The TSPC bench (benches/tspc_div2.sp) therefore drives the extracted CML divider and converter from the tank's smallest swing at 5.3 GHz, as the divider's own bench does (benches/tank_drive.inc), and counts out4 against half the converter's clock (tspc_divide2, at most 0.05 %). The TSPC divider's four evaluating nfets went from W 2 to W 3 and its clock NOR's two series pfets from W 8 to W 10. Wider pfets (W 12) loaded the converter beyond its own row at ss_cold (Design failures, section 19).

Figures 2 to 6 show the five blocks (`make layout-png`).

![Figure 2: drawn rostank_ldo](doc/rostank_ldo_layout.png)

![Figure 3: drawn rostank_bias](doc/rostank_bias_layout.png)

![Figure 4: drawn rostank_cml_div2](doc/rostank_cml_div2_layout.png)

![Figure 5: drawn rostank_cml2cmos](doc/rostank_cml2cmos_layout.png)

![Figure 6: drawn rostank_tspc_div2](doc/rostank_tspc_div2_layout.png)

### 5.5 Real-number model

rostank_model (model/rostank_model.sv) gives the VCO frequency against code, vtune, vdd and temperature in Icarus Verilog. Its load task reads one coefficient table per corner from model/coefficients/, and stops on a missing file, a missing, unknown or repeated name, or a garbled line. The model is the tank's equation. The capacitance is a fixed part, one capacitance for each bank bit that is on, and the varactor's step, 0.5 S (1 - tanh((vtune - v_c)/w)), on the coil with its leads (1.694 nH), f = 1/(2 pi sqrt(L C)). A supply term multiplies the frequency. Temperature moves the capacitances: the fixed part by a capacitance per kelvin, the bank and the varactor's span by a share per kelvin, the varactor's centre by a voltage per kelvin, and the swing by a log slope per kelvin, each linear in the difference from 27 C.

The varactor's step is averaged over the swing on its gate, so its width w is 0.34 times the tank swing. This factor is derived and not fitted, because three tuning voltages cannot tell a width from a span. A sharp step averaged over a sine of amplitude a looks like a tanh of width pi a/4, and the gate sees about 0.87 of its tank node's half of the swing. The swing falls by a fitted ratio for each bit that is on and rises slightly with vtune, and the step's span and centre move slightly with it. Every coefficient is fitted on codes 0, 1, 2, 4 and 8 at 0.2, 0.7 and 1.2 V and on code 11 at 0.2 V only, so that each bit is seen alone and the comparison at 0.45 and 0.95 V tests the interpolation. Code 11 at 0.2 V, the heaviest bank at the varactor's low end with the smallest swing, joined the fit because the single bits alone left the model 0.65 % high there at ss_cold, a point that no comparison reads. The temperature terms are fitted on six points at the far end of the temperature range from the corner (85 C for tt and ss_cold, -40 C for ff_hot): code 0 at 1.2, 0.7 and 0.2 V, code 8 at 0.2 and 0.7 V and code 11 at 0.7 V. The supply term is the push bench's settled pushing at its own corner (section 6.4), which `make model-tables` writes into the table. The model bench fits every other coefficient with the committed table's supply term.

The model bench (scripts/model_bench.py, a command bench of the sign-off) runs at each corner on the blocks that load the tank, with the extracted core. One settled transient at 10 ps holds the 16 fit points and the 24 comparison points (all 12 codes at 0.45 and 0.95 V). A second transient holds the six temperature fit points at the far temperature. The script fits the table (numpy), checks that Icarus and the fit's own equations agree within 1e-7, runs the comparison and the channel table in Icarus (benches/model_tb.sv), and prints error_pct, unreached and table_shift_pct. The last is how far the committed table of that corner lies from the fresh fit, worst over the 12 codes from 0.2 to 1.2 V, and the project's row model_table holds it to 0.05 %, because the logic bench reads the committed tables. It compares the curves at the far temperature too. `make model-tables` runs the model and push benches at the three corners (MODEL_JOBS at a time, 2 by default) and rewrites those tables, with each corner's supply term from its push run, and the band table of section 5.6. The committed tables were written by `make model-tables` with every block extracted and the regulator's input pair and CPB of section 5.2 in place, before the pbias kick's driver, which does not move the running operating point. Their headers name commit 89a983f with those changes not yet committed. The CI run of section 2 read them within 0.013 % of its fresh fit (model_table).

Two more benches judge the terms that the fit points do not. The model_temperature bench (`model_bench.py temperature`) runs five points at the far temperature that no fit uses (code 1 at 0.7 V, 3 at 0.45 V, 6 at 0.95 V, 11 at 0.2 V and 10 at 0.45 V) and compares them with the committed table's model in Icarus, and the project's row model_temperature holds the worst error to 0.5 %. A 0.5 % row cannot see the supply term, because the whole supply range moves the frequency by under 0.02 %, so the push bench's post script runs the committed table's model in Icarus at the bench's code, tuning voltage and measured supply levels, and prints its pushing beside the measured one. The project's row model_supply holds the two within 0.5 MHz/V. The committed tables take their supply term from the push runs of `make model-tables`, so model_supply reads near zero until the design moves away from its tables. Before, the supply term was read 50 ns after a tuning step and gave 2.1, 3.5 and -0.5 MHz/V against pushing of 0.3, 0.8 and 0.04 MHz/V, and one temperature ratio served every code.

The channel table gives each of the 27 channels the code whose tuning voltage for it lies closest to 0.7 V, among the codes that reach it between 0.2 and 1.2 V, and that voltage. Against 2 ps, a design run at tt read code 0 at 1.2 V and code 11 at 0.45 V 0.055 % high at 10 ps, small against the 0.5 % limit. The largest model error is at codes with three bits on at 0.95 V, where the bank holds 4 to 5.5 fF more than its single bits add up to, and the model reads high there.

### 5.6 Band-select logic

rostank_band_select (rtl/rostank_band_select.sv) turns a channel number into the bank code and a tuning target. It looks the channel up in the typical corner's channel table (rtl/rostank_band_table.svh, generated by the model bench), adds the signed offset of the channel's band and clamps the sum to codes 0 to 11. The radio's frequency calibration writes one offset for each band, because at ss_cold and ff_hot the codes move by up to two steps. unreachable is raised when the clamp acted, and valid is 0 for channels 27 to 31. vtune_target stays the typical table's and does not follow the offset. Outputs are registered and follow the channel one rising edge later, and a loaded offset reaches them two edges after load. The table lists the ports.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | bus clock, rising edge |
| rst_n | input | 1 | asynchronous reset, active low; clears the offsets to 0 and the outputs to code 0, vtune_target 0, valid 0 and unreachable 0 |
| channel | input | 5 | channel 0 to 26 (0 is 868.3 MHz, 1 to 10 the 915 MHz band, 11 to 26 the 2.4 GHz band) |
| load | input | 1 | writes offset into the register of band at the rising edge |
| band | input | 2 | band being loaded, 0 for channel 0, 1 for channels 1 to 10, 2 for channels 11 to 26; 3 is ignored |
| offset | input | 5, signed | code offset, -16 to +15 |
| code | output | 4 | table code plus the band's offset, clamped to 0 to 11 |
| vtune_target | output | 8 | tuning target from the typical table, 5 mV a step |
| valid | output | 1 | 1 for channels 0 to 26 |
| unreachable | output | 1 | 1 when the clamp acted |

The logic bench (benches/logic_tb.sv, `make logic`) holds one model for each committed table of tt, ss_cold and ff_hot. For each corner it calibrates each band's offset as the one with which the model reaches every channel of the band, and of those the one that puts the band's middle channel nearest 0.7 V, loads the offsets, drives channels 0 to 31 and runs clamp passes. It checks valid, the clamped code and the unreachable flag, and that the model at that corner reaches every channel with the given code between 0.2 and 1.2 V. At tt with no offset the model at vtune_target must land within 0.1 % of each channel. The reset test (benches/logic_reset_tb.sv) holds the inputs unknown through reset and counts output bits that are x or z. Both run in Icarus through scripts/logic.sh, which fails on any error in the simulator's log.

The block runs through the stock OpenROAD flow on sky130hd (`make flow`, flow/run.sh with flow/config.mk). The clock is 48 MHz, a usual bus clock of a wireless MCU. Timing is repaired at the kit's slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries with a 5 % derate, early and late, and the port budgets are read again once the clock tree is built. After routing, the flow's OpenROAD times the final database at both libraries and checks antennas, and scripts/flow_figures.py prints the worst setup and hold slack, the routing and antenna violations and the derate read back from the timing report.

## 6 Verification

### 6.1 Benches

Every bench is a plain ngspice deck in benches/. The testbench feeds vdd through 0.5 Ohm, vref through 1 kOhm, ibias from a 20 uA source with 10 MOhm in parallel, and pd, the code pins and vtune from PWL sources through 1 kOhm with 100 ps edges (benches/stimulus.inc). It loads out2p, out2n, out2qp and out2qn with 20 fF each and out4 with 50 fF. A seeded random current of 2 uA rms, stepped every nanosecond, starts the tank at about 1 mV. The push, whole, divide and pnoise benches instantiate the whole IP (benches/rostank_tb.inc). The tune, edges, channels and span benches leave out the converter and the TSPC divider, which do not load the tank, and keep the converter's input on the /2 outputs as 7 fF each (benches/tank_tb.inc). They place rostank_vco at the deck's top level on the other blocks' nets, because the sign-off maps a probe such as xvco.xbank.sp0_0 onto the extracted core's net only where it starts at the drawn cell's own instance.

The frequency benches settle the IP once from power-down release and then step code and vtune within the same run. Each point is measured in the last 10 ns of its time slot. A point counts only if its swing is at least a quarter of the largest swing of any settled point and at least 0.1 V of differential amplitude, vreg moved by less than 1 mV between the two halves of the window, and the frequency of the two halves agrees within 0.1 %. The reference was first the swing of the first point, which in several benches is code 11 at 0.2 V, the weakest setting, so a tank that barely started there set a reference that it met itself. A working code 11 swings 0.4 times code 0 at ss and 85 C, and the tank that nearly stopped there swung 0.16 times. A bench prints its figures only when every point counted, and a failed measure voids the run.

The trapezoidal rule turns an oscillation at f into one at atan(pi f h)/(pi h) for a step h, so every window takes its count back through f = tan(pi f h)/(pi h) (benches/window.inc). Tune, edges, channels, divide, the model and the swing of pnoise then step at 10 ps, and span at 8 ps. Against 1 ps runs, design runs read code 0 at 1.2 V 0.065 % high at tt and 0.063 % at ss_cold at 8 ps, and 0.098 % and 0.101 % at 10 ps, and code 11 at 0.2 V within 0.007 % (schematic, before the core bias change). Tune and edges stepped at 8 ps until the model and its fault arrived, and the CI run of commit bf5dd21 then took 3.56 core-hours, over the 3.5 allowed, so they went to 10 ps and span from 4 ps without the correction to 8 ps with it. A design run of tune at tt read the high edge 2.0 MHz higher at 10 ps than CI's 8 ps, and span at ss_cold and 85 C 8.7 MHz higher at 8 ps than CI's 4 ps, whose uncorrected count read it 0.14 % low. The whole bench steps at 20 ps without the correction, because none of its figures is a frequency. Against 10 ps, design runs at tt, at tt with 85 C and 1.98 V and at slow transistors with 85 C and 1.98 V read its rejection within 0.005 dB, the same start-up times and a /4 error of 5e-4 % against under 1e-4 %, in a little over half the run time.

A point lasts 30 ns, plus 2 ns for every bank unit that its code step turns off and 60 ns per volt of tuning step (benches/dwell.inc), because a unit turned off reads the frequency low for about 100 ns (section 5.1). The tune bench therefore climbs the codes at 0.2 V, where a low reading would widen the overlap, after one 170 ns point at code 0, and turns most units off in its 1.2 V leg, where a low reading narrows it. The edges bench gives its step to code 0 about 170 ns, and the divide bench its step to code 0 80 ns.

The tune bench also prints the voltages on one unit of bits 0 and 3 (benches/switch.inc). A window counts as settled for a unit where its bit is on or has been off for 150 ns, five times the off nodes' time constant. The settled figures are the off nodes' trough and peak and the largest voltage across any thin-oxide junction of the switch (gate to node, node to node, node to bulk). The whole run after the settle, code steps included, is printed apart. The CI run of section 2 gave these figures on the extracted core.

| Corner | Settled off-node trough | Settled off-node peak | Settled junction peak | Code steps: trough, peak, junction |
|---|---|---|---|---|
| tt | 0.113 V | 1.288 V | 1.515 V | -0.643, 1.328, 1.550 V |
| ss_cold | 0.160 V | 1.258 V | 1.492 V | -0.528, 1.279, 1.522 V |
| ff_hot | 0.102 V | 1.294 V | 1.524 V | -0.649, 1.324, 1.538 V |

The settled troughs lie below the 0.2 V that the off bias of 0.70 V was planned to keep. The off switch's gate is at 0 V, so its gate-source voltage stays below zero and it does not conduct. The code steps pull a newly opened unit's nodes to -0.65 V for a few nanoseconds.

The table lists the benches with the run time of each run in three clean-clone CI runs: the last, of commit 53f0958, on the same third 8-core machine as the run of section 2 (commit 1a4f9d1) and of the same circuits, with the regulator mended for rejection at 1 MHz and the whole bench at ten settings; the run of commit 505c56d on a second 8-core machine, before the mend, when the whole bench ran at three settings over one ripple period; and the run of commit e12ff34 on the first machine, the first with every block extracted. The times are taken from the files of each run's folder (the last file written, less the start of the run's first command or deck file). Each run is one ngspice process on one core, except the model bench, which runs its two transients side by side, and the flow, which runs OpenROAD and Yosys on one thread. The seven configurations start together, so for the first minutes more runs than cores shared the machine and those runs took longer than alone. For the whole of `make check` the shell counted 10,426 CPU-seconds (2.90 core-hours, 26.7 minutes) in the run of 53f0958, 11,000 (3.06 core-hours, 27.8 minutes) in the run of 1a4f9d1, 7,120 (1.98 core-hours, 19.1 minutes) in the run of 505c56d and 8,678 (2.41 core-hours, 24.3 minutes) in the run of e12ff34. The table sums to 10,512, 7,247 and 8,814 seconds, which includes the time that runs waited for a core. The benches that the mend leaves alone ran 5 to 55 % longer on the third machine than on the second (push 786 to 811 s against 629 to 634 s, divide 94 to 112 s against 70 to 72 s), so the machines differ, and between the runs of 1a4f9d1 and 53f0958 on the same machine single benches moved by up to 36 % (tune 162 to 197 s, then 113 to 145 s; pnoise 53 s, then 72 s). The rest of the growth is the whole bench, 2,396 s against 632 s, with ten settings and a 2.7 us transient each. The run of commit af522e5, with the whole bench at 10 ps, spent 4,148 s in it and 13,103 CPU-seconds in all (3.64 core-hours), more than the 3.5 core-hours that CI may use (section 2). On the first machine, against the run of commit 244c8f7 with only rostank_vco extracted, most benches of the run of e12ff34 ran within 15 % of their time, span 25 % faster, and pdentry slower (653 against 403 s in all). DRC, LVS and the extraction took under a minute for each block, and the tests 80 seconds in the run of 53f0958, 70 seconds in the run of 505c56d and 121 seconds in the run of e12ff34.

| Bench | Rows | What it runs | Runs in CI | Seconds a run, e12ff34 | Seconds a run, 505c56d | Seconds a run, 53f0958 | Seconds in all, 53f0958 |
|---|---|---|---|---|---|---|---|
| push | pushing, supply_current, model_supply | codes 0 to 3 at both tuning ends to find 4.8 GHz (0.48 us at 10 ps), then that setting held from its operating point for 0.93 us at 2 ps with a 50 mV vdd step at 515 ns and three windows of 500 cycles, then the committed table's model in Icarus | 3 corners | 715 to 741 | 629 to 634 | 786 to 811 | 2398 |
| tune | tune_low, tune_high, tune_overlap and their mismatch rows | code 11 at 0.2 V after a 200 ns settle, codes 0 to 10 at 0.2 V, then 11 to 0 at 1.2 V (1.16 us at 10 ps) | 3 corners and 10 mismatch samples at tt | 134 to 170 | 103 to 125 | 113 to 145 | 1695 |
| edges | tune_low_temperature, tune_high_temperature | code 11 at 0.2 and 1.2 V after a 200 ns settle, then code 0 at 1.2 and 0.2 V (0.55 us at 10 ps) | 3 corners at -40 and 85 C | 64 to 74 | 49 to 57 | 55 to 60 | 348 |
| whole | startup, function, psrr, psrr_temperature, psrr_slow_hot_high_supply, psrr_10mhz, psrr_30mhz | power-down release at code 11 and vtune 0.2 V, flat window at 300 to 400 ns, two periods of 20 mV, 1 MHz ripple on the source read over the second, then 10 mV at 10 and at 30 MHz, each read in two windows (20 ps; 10 ps and one ripple period in the runs of e12ff34 and 505c56d), and the tank swing every 4 ns up to 300 ns for the datasheet's start-up figure | 3 corners, each also at -40 and 85 C, and ss_cold at 85 C and 1.98 V | 247 to 266 | 204 to 219 | 218 to 276 | 2396 |
| channels | function_typical | 12 codes at 5 tuning voltages, 40 ns a point after a 200 ns settle (2.56 us at 10 ps) | tt | 277 | 245 | 321 | 321 |
| divide | divide2, divide4, divide_span_low, divide_span_high and the two crossing rows | codes 11 and 0 at both tuning ends with the /2 and /4 outputs counted over the tank's windows (0.55 us at 10 ps) | 3 corners and ss_cold at 1.98 V | 80 to 92 | 70 to 72 | 94 to 112 | 412 |
| pnoise | phase_noise (stretch) | .ac search for 4.8 GHz, .noise at the tank, 200 ns transient at 10 ps for the swing | tt | 56 | 48 | 72 | 72 |
| loop | phase_margin, gain_margin | two .ac runs of the regulator loop through a double-injection probe at the divider tap, with the extracted core and a current sink on vreg | 3 corners at 0.5 and 8 mA | 1 | 1 | 1 | 4 |
| model | model_agreement, model_channels, model_table | 40 points after a 200 ns settle (about 3 us at 10 ps), beside it the six temperature fit points at the far end of the temperature range, then the fit and Icarus | 3 corners | 367 to 384 | 310 to 333 | 407 to 424 | 1252 |
| model_temperature | model_temperature | five points at the far end of the temperature range that no fit uses, against the committed table's model in Icarus | 3 corners | 55 to 71 | 49 to 56 | 63 to 73 | 205 |
| pdentry | device_stress, device_stress_cold_high_supply | power-down release, 400 ns of oscillation, entry, 11.6 us held at a 1 ns maximum step, release again | 3 corners and ss_cold at 1.98 V | 101 to 208 | 83 to 178 | 97 to 224 | 689 |
| logic | logic_bench, logic_reset | rostank_band_select in Icarus around rostank_model with the committed tables of tt, ss_cold and ff_hot, then the reset test | 1, no corner | 1 | under 1 | 1 | 1 |
| flow | flow_setup, flow_hold, flow_violations, flow_derate | the stock OpenROAD flow on sky130hd through routing, then OpenROAD's timing of the final database at the slow and fast libraries and its antenna check | 1, no corner | 120 | 101 | 126 | 126 |
| powerdown | power_down_current | the whole IP with pd high from the start, 20 us at a 20 ns maximum step | 3 corners | 1 to 2 | 1 | 2 | 7 |
| span | span_high (signoff/rostank_vco.toml) | code 0 at 1.2 V from power-down release, with the regulator, the bias block and the divider's input (0.22 us at 8 ps) | 3 corners at -40 and 85 C | 58 to 66 | 41 to 49 | 42 to 59 | 330 |
| loop (signoff/rostank_ldo.toml) | ldo_phase_margin | the loop bench on the extracted regulator | 3 corners at 0.5 and 8 mA | 3 | 2 to 3 | 2 to 4 | 19 |
| bias_mirror | bias_currents (signoff/rostank_bias.toml) | operating point of the bias block into the extracted regulator, core and divider | 3 corners | 2 to 3 | 2 | 2 to 3 | 7 |
| cml_div2 | cml_divide2 (signoff/rostank_cml_div2.toml) | the divider, converter and TSPC divider driven at 5.3 GHz through 332 Ohm a side, with the extracted core and a kit resistor for its current on vreg | 3 corners | 13 to 14 | 11 | 13 to 15 | 41 |
| cml2cmos | converter_levels (signoff/rostank_cml2cmos.toml) | the converter at 2.7 GHz behind the divider's loads, into the extracted TSPC divider, 48 cycles settled and 32 judged | 3 corners | 4 | 3 to 4 | 4 | 11 |
| tspc_div2 | tspc_divide2 (signoff/rostank_tspc_div2.toml) | the divider bench's 5.3 GHz drive through the extracted divider and converter, out4 counted over 32 clock cycles | 3 corners | 13 to 15 | 11 to 12 | 12 to 15 | 41 |
| planted faults (signoff/rostank.toml) | phase_margin, model_temperature, logic_bench | each fault's build, then the bench of its row: loop, model_temperature and logic | 3 faults | 34, 156 and 2 | 22, 124 and 1 | 3, 131 and under 1 | 134 |
| planted fault (signoff/rostank_vco.toml) | span_high | the layout_swap fault's build, then the span bench | 1 fault |  | 18 | 3 | 3 |
| Sum | | | | 8,814 | 7,247 | | 10,512 |

The main job (benches/main.sp), the bank unit run (benches/bank_unit.sp), the core current run (benches/core_current.sp), the load step (benches/loadstep.sp) and the vreg sensitivity run (benches/vregsens.sp) are benches of signoff/rostank.toml that no row uses, so `signoff run` leaves them out. They take about 8 s (loadstep, a run) and 170 s (vregsens) in design runs.

### 6.2 Tests

`make test` runs the tests of the project's own measurements (tests/). The frequency-step measurement of the push bench (scripts/frequency_step.py) is checked on a tank signal with a known 62 ppm step in both directions and both supply directions, on fast and slow tails after the step in both orders, on a signal with no step, and on a missing, garbled, unequal, overlapping or too short input, each of which must fail. The bench includes that pick a point's frequency, correct it for the trapezoidal rule, take a code's range, the channels reached, the start-up time, the 1 MHz ripple, the division ratio and the settled switch voltages are each run in ngspice on behavioural signals with known answers, with worst values given in both orders. A divided output that stops before its last rise must give no ratio. The point lengths of benches/dwell.inc are checked on code sequences whose steps turn known numbers of units on and off, and a missing setting must print nothing. The finger merge of the extracted blocks is checked on fingers drawn in both orientations with unequal junctions, on fingers of two lengths, on equal MIM and resistor units in parallel, and on a finger without its width, a unit already multiplied, a lost port and a missing file, each of which must fail. The bias bench's worst output error is checked on exact currents, on low and high currents alike, with the worst output in both orders, and on a reversed current, and a missing current must print no figure. The converter bench's rail gap is checked on a full swing, on a weak high or low side in both orders, on one weak cycle among full ones, and on a level beyond a rail, and a window past the run or a missing output must fail.

The model's fit recovers a synthetic tank with known capacitances, supply and temperature terms of both signs and a doubled bit, interpolates between its fit points, and fits a flat tank without failing. Its worst error and its table shift are picked with unequal values in both orders, and a missing point, a garbled line and a bad or missing table must fail. In Icarus the model matches the fit's equations, the channel table picks the code nearest the middle of the tuning range and prints a channel outside every code's range as unreached, and the load task stops on a missing file, a missing, unknown or repeated name and a garbled line. The model bench runs end to end on a known tank through a stand-in for ngspice, and a garbled, short or missing log, a point that did not count, a missing supply reading, a failing simulator and a missing environment must each fail. The flow's figures are read from report excerpts of a flow run: the worst setup and hold in both corner orders, a violated hold, a derate of 2.5 % at one corner and an early derate of the wrong sign, routing and antenna counts that add, and a missing or garbled section, route or file, each of which must fail. The datasheet's plot script is checked on hand-written logs, and its start-up envelope include on a known rise in ngspice, where a garbled, short, unordered or missing log must fail.

### 6.3 Planted faults

Four planted faults stand, each a patch that `signoff run` applies to a copy of the project. tests/faults/miller_one_unit.patch places the regulator's outer Miller capacitor as one unit instead of five, in its schematic and its layout script alike, and its build redraws and extracts the regulator. phase_margin must fail with it (a design run at tt on the extracted regulator read -55.3 and 16.1 degrees at 0.5 and 8 mA) (signoff/rostank.toml). tests/faults/layout_swap.patch swaps the gate connections of both cross-coupled pairs in the layout script, and the redrawn core must fail LVS (signoff/rostank_vco.toml). tests/faults/varactor_gate_vss.patch ties the varactor's gate bias resistors to vss instead of their divider, in the varactor's schematic and the layout script alike, and its build redraws and extracts the core, which still matches its schematic in LVS. Every code then keeps a nearly fixed frequency, and model_temperature must fail at every corner, because the committed tables no longer describe the transistors. Design runs of that bench under the patch read 5.45, 5.76 and 5.65 % at tt, ss_cold and ff_hot. The fault first reran the whole model bench and failed model_channels, at about 380 CPU-seconds a run against about 70 now. tests/faults/band_table_entry.patch gives channel 20 code 2 instead of code 0 in the band table, two bank steps away, and logic_bench must fail with it. All four were caught in the CI run of section 2.

### 6.4 Pushing

The push bench finds 4.8 GHz among codes 0 to 3 at both tuning ends (whole IP, 10 ps steps with the trapezoidal correction), then holds that code and tuning voltage in a second transient of the whole IP from its operating point at 2 ps steps. The supply steps by 50 mV at 515 ns through a 1 ns edge. The frequency comes from 500-cycle windows before the step (400 to 510 ns) and 300 and 415 ns after it (scripts/frequency_step.py). Pushing is read from the later window, and the bench prints no pushing when the two windows after the step disagree by more than 0.5 MHz/V. The supply current of the row supply_current is the average over the window before the step.

The first push bench read its second window 80 ns after the step, where the frequency was still moving by hundreds of ppm, and printed 7.06 MHz/V at ss_cold. Runs without a step showed that 300 ns after the operating point the frequency still sits 3.9 ppm (about 0.37 MHz/V) below its settled value at ss_cold, and within 0.5 ppm at 400 ns, so the window before the step starts at 400 ns.

The time step was checked by running the same bench at half the step. The first design runs compared 1 ps with 0.5 ps on the schematic, and the CI run of commit 2d578a3, which held its setting at 1 ps, gives the half step of the 2 ps runs on the extracted core. The table gives the pushing from the later window in MHz/V.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 ps, schematic before the divider's mend and the core bias change (design runs) | 3.513 |  |  |
| 0.5 ps, the same runs | 3.513 |  |  |
| 1 ps, schematic, final circuit with 2.0 nH and estimated wire loads (design runs) | 0.446 | 0.658 | 0.055 |
| 0.5 ps, the same run at ss_cold |  | 0.658 |  |
| 1 ps, extracted core, CI run of commit 2d578a3 (search at 4 ps) | 0.300 | 0.892 | 0.030 |
| 2 ps, extracted core, the same settings (design runs) | 0.334 | 0.829 |  |
| 2 ps, extracted core, CI run of commit 97d3330 (search at 10 ps) | 0.322 | 0.838 | 0.074 |
| 2 ps, extracted core, CI run of commit 293f342, regulator's pass device at L 0.18 | 0.308 | 0.835 | 0.037 |
| 2 ps, extracted core, CI run of commit 244c8f7, redrawn core, 210 uA core bias, five-unit outer Miller capacitor | 0.189 | 0.484 | 0.053 |
| 2 ps, every block extracted, CI run of section 2, regulator mended for rejection at 1 MHz | 0.325 | 0.270 | 0.235 |
| 20 ps, extracted core (design run) | 8.35 |  |  |

Each path from vdd to the frequency was measured in design runs outside the product (decks kept outside the repository), with one block's supply held at 1.8 V through its own 0.5 Ohm while the rest saw the step. The share of a path is the pushing of the full run less that of the run with the path held. The runs are schematic with the first cut's wire estimates and 2.0 nH, at 1 ps, with code 1 held near 4.75 GHz.

| Run | Full run | CML divider held | Regulator held | Bias block held |
|---|---|---|---|---|
| ss_cold, before the divider's mend and the core bias change | +5.57 MHz/V | -0.86 (share +6.43) | +5.96 (share -0.39) | +5.89 (share -0.32) |
| tt, after the divider's mend and the core bias change | +0.48 MHz/V | -0.54 (share +1.02) | +0.65 (share -0.17) | +0.67 (share -0.19) |

At ss_cold after both changes only the full run was repeated, and it read +0.70 MHz/V. The divider's input is the largest path. Its clock pair's gate charge moves with vdd, and the tank saw it through 6 x 6 um input capacitors. These went to 4 x 4 um, and the divider still divides at every corner and crossing. The regulator's and the bias block's shares are negative and small, so they were left as they are.

### 6.5 Core current matching

The core's bias diode was first a 0.42 x 0.15 um device, about 95 times smaller than each pair device. It is now one 4 um finger of the pair's, at 150 uA then and 210 uA since the bank trunk's estimate (below). The design bench benches/core_current.sp, which no row uses, prints the core's balanced current, its small-signal loop gain at code 11 and 0.2 V, and its settled current at code 0. The table gives 30 mismatch samples at tt (`signoff sim signoff/rostank.toml core_current --corner tt --samples 30`, schematic with the first cut's wire estimates and 2.0 nH), before and after the change.

| Figure | Before: mean, sigma, range | After: mean, sigma, range |
|---|---|---|
| Balanced core current | 2.277 mA, 19.5 %, 1.214 to 3.240 mA | 2.283 mA, 6.5 %, 1.854 to 2.544 mA |
| Settled current, code 0 at 0.7 V | 2.102 mA, 3.4 %, 1.938 to 2.248 mA | 2.105 mA, 1.5 %, 2.046 to 2.164 mA |
| Loop gain, code 11 at 0.2 V | 1.617, 0.143, 1.191 to 1.865 | 1.634, 0.048, 1.491 to 1.711 |

The small-signal loop gain at code 11 was 1.64 at ss_cold and 1.40 with fast transistors and high capacitors, below the 2 that the plan aimed for. Once the bank's trunk and the coil's leads were in the netlist (section 5.4), their series loss lowered it further, and at ss and 85 C the core settled to 0.38 V peak to peak at code 11 and 0.2 V, against 1.36 V without them. The trunk was then widened and strapped in metal4 (1.066 to 0.521 Ohm a side), and the core's bias raised from 150 to 210 uA. The table gives the loop gain at code 11 and 0.2 V from the core current bench with the bank behind the trunk's estimate and the coil on its leads, and the swing there from the edges bench (design runs, extracted core for the swing, schematic for the loop gain).

| Case | Loop gain before | Loop gain after | Swing after |
|---|---|---|---|
| tt | 1.27 | 1.55 | 1.51 V (least of any tune point) |
| ss_cold, -40 C | 1.25 | 1.51 | 1.04 V |
| ss_cold, 85 C | 1.03 | 1.25 | 1.05 V |
| ff_hot | 1.30 | 1.58 | 1.85 to 1.89 V |
| fast transistors with high resistors and capacitors | 1.06 | 1.30 | 1.53 to 1.57 V |

The loop gain stays below 2, and the swing at ss and 85 C below the 1.36 V that the core had without the wire estimates. A higher current would raise them, at the cost of the rails' margin, which is sized for 4 mA.

### 6.6 Crossings

Each block's shortest bench was run once outside CI at four of the crossings that the specification's ranges allow, with the extracted core, on the design before the regulator's pass device went to L 0.18 (section 5.2): slow transistors at -40 C with 1.98 V, fast transistors at 85 C with 1.71 V, and the passives against the transistors (slow with low resistors and capacitors, fast with high ones). The supply crossings run on the locked corners with `signoff sim ... --at vdd=...`, and the passive ones on the design configuration benches/crossings.toml, which `make signoff` leaves out. The edges bench runs at -40 and 85 C in each. The table gives each crossing's worst figures. Every row was met in every crossing. These four crossings left out slow transistors at 85 C, where the slow corner's high capacitors meet the input pair's lowest transconductance, and where rejection at 1 MHz later failed (section 6.7). The last table of this section covers it.

| Crossing | Phase margin (loop) | Start-up, rejection, /4 error (whole) | /2 and /4 error, span (divide) | Code 11 highest, code 0 lowest (edges) | Run time |
|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, R and C high | 77.1 deg | 50 ns, 27.7 dB, 0 % | 0 %, 0.0022 % (the CI rows divide2_cold_high_supply and divide4_cold_high_supply) | 3040.4, 5147.5 MHz | 434 s |
| ff, 85 C, 1.71 V, R and C low | 73.8 deg | 58 ns, 28.1 dB, 0 % | 0.0015 %, 0.0011 %, 3336.5 to 5259.0 MHz | 3336.4, 5259.9 MHz | 566 s |
| ss, -40 C, 1.71 V, R and C low | 74.8 deg | 102 ns, 29.9 dB, 8.3e-05 % | 0.0069 %, 0.0011 %, 3326.2 to 5319.1 MHz | 3335.2, 5244.2 MHz | 595 s |
| ff, 85 C, 1.98 V, R and C high | 76.7 deg | 34 ns, 26.0 dB, 5e-14 % | 0.0011 %, 0.0011 %, 3044.0 to 5160.0 MHz | 3043.6, 5168.0 MHz | 681 s |

The divide bench is the one block bench that failed at a crossing. At slow transistors, -40 C and 1.98 V its point after the step from code 11 to code 0, then 60 ns long, read its window while the frequency still drifted 0.104 % against its 0.1 % check, so it printed no figure. The point lasts 80 ns now, and the case stands in signoff/rostank.toml as the rows divide2_cold_high_supply and divide4_cold_high_supply. A first set of crossing runs on the schematic with the 2.0 nH coil, before the drawn core, also met every row at all four crossings.

After the pass device's change, the loop and whole benches, the ones that the regulator bears on, were run again at the four crossings (design runs at commit 293f342, `signoff sim` with the same corners). The table gives their worst figures, and every row was met. The divide, edges and span benches were not run again at the crossings. At the corners, the CI run of commit e12ff34 read the divide and edges figures within 0.03 % of the CI run of commit 97d3330, before the change.

| Crossing | Phase margin (loop) | Start-up, rejection, /4 error (whole) |
|---|---|---|
| ss, -40 C, 1.98 V, R and C high | 77.4 deg | 50 ns, 27.7 dB, 7.6e-05 % |
| ff, 85 C, 1.71 V, R and C low | 74.5 deg | 60 ns, 28.1 dB, 4.3e-14 % |
| ss, -40 C, 1.71 V, R and C low | 74.9 deg | 102 ns, 29.9 dB, 0 % |
| ff, 85 C, 1.98 V, R and C high | 77.7 deg | 32 ns, 26.0 dB, 7.6e-05 % |

After the redrawn core, the 210 uA core bias and the five-unit outer Miller capacitor, the loop and whole benches were run once more at the four crossings (design runs at commit 378d953, extracted core, `signoff sim` with the same corners). The table gives their worst figures. Every locked row and gain_margin was met, and the rejection at 10 and 30 MHz stayed as far from its project rows as at the corners (7.96 to 12.0 dB and -0.18 to 0.27 dB). The divide, edges and span benches were not run again at the supply crossings, and edges ran at fast transistors with high passives only (3019.6 and 5178.2 MHz at -40 and 85 C, section 6.5's design runs).

| Crossing | Phase margin, gain margin (loop) | Start-up, rejection at 1 MHz, /4 error (whole) |
|---|---|---|
| ss, -40 C, 1.98 V, R and C high | 75.4 deg, 15.8 dB | 86 ns, 23.3 dB, 1.5e-04 % |
| ff, 85 C, 1.71 V, R and C low | 74.5 deg, 13.5 dB | 94 ns, 23.7 dB, 0 % |
| ss, -40 C, 1.71 V, R and C low | 73.8 deg, 14.3 dB | 190 ns, 25.4 dB, 8.2e-05 % |
| ff, 85 C, 1.98 V, R and C high | 76.5 deg, 14.9 dB | 44 ns, 21.6 dB, 0 % |

After the regulator's mend for rejection at 1 MHz (section 5.2), the whole bench was run at every crossing of both supply ends and both temperature ends with typical, slow and fast transistors on their own corner's passives, and with the passives swapped against slow and fast transistors: twenty crossings (design runs, `signoff sim` on the extracted IP, rejection over the second ripple period). The table gives each. Every locked row that the whole bench reads was met, the least rejection at 1 MHz being 21.99 dB at slow transistors, 85 C and 1.98 V. Rejection at 10 MHz reached 20 dB only at slow transistors and -40 C, and at 30 MHz only at slow transistors with high passives, -40 C and 1.71 V.

| Transistors, passives | Temperature | vdd | Start-up | Rejection at 1 MHz | 10 MHz | 30 MHz |
|---|---|---|---|---|---|---|
| typical, typical | -40 C | 1.71 V | 134 ns | 25.00 dB | 19.88 dB | 18.43 dB |
| typical, typical | -40 C | 1.98 V | 78 ns | 24.85 dB | 19.28 dB | 16.56 dB |
| typical, typical | 85 C | 1.71 V | 74 ns | 23.03 dB | 17.14 dB | 17.47 dB |
| typical, typical | 85 C | 1.98 V | 34 ns | 22.94 dB | 16.79 dB | 18.16 dB |
| slow, high | -40 C | 1.71 V | 136 ns | 24.00 dB | 20.85 dB | 22.38 dB |
| slow, high | -40 C | 1.98 V | 84 ns | 23.85 dB | 20.15 dB | 19.90 dB |
| slow, high | 85 C | 1.71 V | 102 ns | 22.08 dB | 17.56 dB | 17.47 dB |
| slow, high | 85 C | 1.98 V | 48 ns | 21.99 dB | 17.14 dB | 19.60 dB |
| fast, low | -40 C | 1.71 V | 150 ns | 26.02 dB | 19.22 dB | 15.55 dB |
| fast, low | -40 C | 1.98 V | 90 ns | 25.87 dB | 18.67 dB | 14.27 dB |
| fast, low | 85 C | 1.71 V | 86 ns | 24.02 dB | 16.98 dB | 15.81 dB |
| fast, low | 85 C | 1.98 V | 32 ns | 23.94 dB | 16.67 dB | 15.81 dB |
| slow, low | -40 C | 1.71 V | 172 ns | 25.93 dB | 20.14 dB | 17.36 dB |
| slow, low | -40 C | 1.98 V | 100 ns | 25.79 dB | 19.48 dB | 15.50 dB |
| slow, low | 85 C | 1.71 V | 110 ns | 23.95 dB | 17.93 dB | 19.04 dB |
| slow, low | 85 C | 1.98 V | 52 ns | 23.86 dB | 17.53 dB | 18.29 dB |
| fast, high | -40 C | 1.71 V | 114 ns | 24.09 dB | 19.22 dB | 18.80 dB |
| fast, high | -40 C | 1.98 V | 38 ns | 23.94 dB | 18.70 dB | 17.57 dB |
| fast, high | 85 C | 1.71 V | 50 ns | 22.15 dB | 16.16 dB | 15.41 dB |
| fast, high | 85 C | 1.98 V | 28 ns | 22.06 dB | 15.88 dB | 17.06 dB |

### 6.7 Regulator loop, rejection and power-down entry

The loop bench breaks the regulator's loop at the divider tap and measures it through Middlebrook's double injection. One .ac run injects a voltage in series at the break and one injects a current into it, with the input device's gate kept on the tap through a 0 V source, and the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). The regulator is its extracted layout, and vreg is loaded with the extracted rostank_vco, its decoupling included, with the core's bias pin at vss so that a current sink alone sets the load of 0.5 or 8 mA. The bench prints the phase margin at the last 0 dB crossing and the gain margin where the unwrapped lag first reaches 180 degrees, and the project's row gain_margin holds the latter to at least 10 dB at every corner and both loads. The first loop bench left the input device's 35 fF gate off the break and loaded vreg with 2 pF, and so read 76 to 77 degrees of phase margin where the circuit had 65.6 to 67.3, and 3.6 to 6.7 dB of gain margin at 0.5 mA where it had 6.5 to 9.4. The table gives the margins of the CI run of section 2 on the extracted regulator. Before its mend for rejection at 1 MHz the regulator read 74.5 to 76.3 degrees and 13.6 to 19.1 dB as a schematic (CI run of commit 244c8f7) and 69.4 to 70.9 degrees and 12.3 to 18.3 dB extracted (CI run of commit e12ff34). The mend's wider input pair moved the crossover from about 12 MHz to 13.3 to 13.9 MHz, which cost about 5 degrees.

| Corner | Phase margin, 0.5 / 8 mA | Gain margin, 0.5 / 8 mA | Crossover, 0.5 / 8 mA |
|---|---|---|---|
| tt | 65.3 / 65.5 deg | 12.7 / 16.1 dB | 13.6 / 13.4 MHz |
| ss_cold | 64.6 / 64.2 deg | 14.1 / 16.4 dB | 13.4 / 13.3 MHz |
| ff_hot | 65.7 / 66.3 deg | 11.5 / 15.5 dB | 13.9 / 13.7 MHz |

The whole bench reads rejection at 1 MHz from 20 mV of ripple held for two periods, and then at 10 and 30 MHz from 10 mV of ripple at each, applied at the source through the rail's 0.5 Ohm with the core oscillating at code 11 and 0.2 V. Each of the two higher frequencies is read over whole periods in two windows, which must agree within 1 dB. The project's rows psrr_10mhz and psrr_30mhz hold rejection to at least 20 dB there, because an MCU's logic clocks lie at tens of megahertz, and they are not met. The nested Miller loop holds the pass gate to vreg through the inner capacitor, so the gate does not follow vdd above the loop's bandwidth, and the loop cannot take the large output capacitor that would hold vreg there. Three redesigns with a fast pair on the pass gate, a slow pair for its DC level and 330 pF of MOS decoupling were tried (Design failures, section 14). The first met both rows at every corner (21.1 dB worst) but moved vreg 2.25 mV for a 50 mV supply step, which at the sensitivity below is about 14 MHz/V of pushing against the specification's 6 MHz/V, so none was kept.

The table gives the rejection of the CI run of section 2, with the core oscillating and every block extracted, at each corner and, at 1 MHz, at -40 and 85 C (psrr_temperature). Before the mend the CI run of commit e12ff34 had read 22.5 to 22.7 dB at 1 MHz over the first ripple period, 11.0 to 14.5 dB at 10 MHz and 1.8 to 2.4 dB at 30 MHz.

| Corner | 1 MHz | 1 MHz at -40 / 85 C | 10 MHz | 30 MHz |
|---|---|---|---|---|
| tt | 23.9 dB | 24.9 / 23.0 dB | 18.2 dB | 18.4 dB |
| ss_cold | 24.0 dB | 24.0 / 22.1 dB | 20.9 dB | 22.4 dB |
| ff_hot | 23.9 dB | 25.9 / 23.9 dB | 16.7 dB | 15.8 dB |

Rejection at 1 MHz was 27.8 dB before the outer Miller capacitor went from three to five units, which lowered the loop's gain there.

It reads rejection at 1 MHz over the second period, because vreg's response to the ripple's onset is still dying away in the first, which read 0.66 to 0.84 dB high. Rejection at 1 MHz is least with slow transistors, high capacitors and 85 C, where the loop gain at 1 MHz is least (section 5.2). The regulator before the mend read 19.998 dB there at 1.98 V and 20.003 dB at 1.71 V, with 19.6 dB of loop gain at 1 MHz (design runs). The locked row psrr_temperature reads the whole bench at -40 and 85 C at every corner, and the project's row psrr_slow_hot_high_supply at slow transistors, 85 C and 1.98 V, where the CI run of section 2 read 21.99 dB.

The vregsens bench steps the reference by 10 mV through its 1 kOhm in one settled run at code 4 and 0.7 V and reads the frequency in two windows after the step, as the push bench does. A design run at tt (commit 378d953) read -268.0 MHz/V at 4075.8 MHz, with vreg stepped by 18.2 mV, and the two windows after the step agreed within 1.7 MHz/V. Review runs on the first drawn core had read about -300 MHz/V. By hand estimate most of it comes through the varactor's gate bias, which a vreg divider sets.

The loadstep bench steps a current sink on vreg from 0.5 to 8 mA and back with 10 ns edges, with the extracted core on vreg and its bias pin at vss (design runs on the extracted regulator of section 5.2). Design runs at commit 378d953 on the schematic regulator had read 81.0 mV and 71.3 mV at tt, because the extracted wiring was not there.

| Corner | Undershoot at the step up | Overshoot at the step down | Settling within 2 mV, up and down | Load regulation, 0.5 to 8 mA |
|---|---|---|---|---|
| tt | 120.5 mV | 92.9 mV | 32.6 and 82.5 ns | 0.082 mV |
| ss_cold | 94.6 mV | 75.6 mV | 32.8 and 65.5 ns | 0.094 mV |
| ff_hot | 139.5 mV | 105.9 mV | 32.6 and 91.6 ns | 0.082 mV |

The pdentry bench releases power-down, lets the core oscillate for 400 ns, enters power-down, holds it for 11.6 us and releases it again. scripts/device_stress.py reads each device of rostank_bias and rostank_ldo and its nodes from the run's netlist, the extracted wiring capacitors included, and prints the largest excess of any two terminals' voltage difference over the pins' vdd less vss at that instant, over both transitions, with the worst device named. The project's rows device_stress and device_stress_cold_high_supply hold it to 50 mV at every corner and at ss_cold with 1.98 V. The bench also prints the IP's current settled after entry. At entry the bias block's kick capacitors first drove pb to 2.18 V at ff_hot and the mirror devices up to 0.46 V beyond the supply. Slow power-down edges into the bias block, its cascode switch removed and its mirror nodes held at vss brought its devices within the limit. With the schematic blocks the worst device was the pass device, which saw vdd against vreg 94 to 99 mV beyond the supply at ss_cold, because at release the second stage drops the pass gate by about 0.9 V within 2 ns and the inner Miller capacitor pulls vreg below vss before the pass current arrives. Eleven attempts are recorded in Design failures, section 14. With the extracted blocks, release sets the worst figure at every corner. At tt and ss_cold the worst device is the pass device, which sees vdd against vreg while vreg falls below vss for about a nanosecond after release, and at ff_hot the bias block's cascode pfet for the divider, whose well at vdd sees its drain, the divider's bias output ibias_cml, dip below vss. At entry the pd inverter's nfet at L 0.5 slows pdb's fall, so that the regulator's bias input does not dip through the ibias kick capacitor (Design failures, section 18), and the pbias kick capacitor's plate rises over about 700 ns, so that pbias stays at vdd (section 5.2). The rows stay in signoff/pending. The table gives the pdentry bench in the CI run of section 2.

| Corner | Worst excess over the supply | Worst device and terminals | IP current after entry |
|---|---|---|---|
| tt | 69.8 mV | the pass device, vdd against vreg, 2.4 ns after the first release | not printed, still drifting |
| ss_cold | 90.2 mV | the same, 3.5 ns after the first release | not printed, still drifting |
| ss_cold at 1.98 V | 89.9 mV | the same, 2.4 ns after the first release | not printed, still drifting |
| ff_hot | 68.1 mV | the bias block's cascode pfet for the divider, vdd against ibias_cml, 4.7 ns after the first release | 1.59 uA |

The IP current after entry is printed only where its two halves agree within 5 %. At tt and ss_cold it is a few nanoamperes and still drifts by more than that, and the power_down_current row reads it over its own bench (section 5.2).

## 7 Open items

Every row of the specification is met on the extracted IP at every corner and in the mismatch run, and the four planted faults are caught. Every block is drawn, and each of the six has zero DRC errors, an LVS match and its own row met at every corner. signoff/pending holds four rows of the project's own that are not met, each with its best figure and its recorded attempts, so signoff/rostank.toml ends in SIGNOFF OPEN, and signoff/rostank_vco.toml and the five blocks' configurations in SIGNOFF PASS.

| Row | Limit | Worst figure (CI run of section 2) | Why it is open |
|---|---|---|---|
| psrr_10mhz | at least 20 dB | 16.7 dB (ff_hot; 15.9 dB at the crossings of section 6.6) | vreg follows vdd above the loop's 13 to 14 MHz crossover. The one redesign that met both rejection rows broke pushing (section 6.7). |
| psrr_30mhz | at least 20 dB | 15.8 dB (ff_hot; 14.3 dB at the crossings) | the same |
| device_stress | at most 50 mV | 90.2 mV (ss_cold, set at release) | vreg falls below vss for about a nanosecond after release, and the pass device sees vdd against it (section 6.7). |
| device_stress_cold_high_supply | at most 50 mV | 89.9 mV (set at release) | the same |

Figures short of aims that the plan or common practice set, though no row depends on them: the settled off-node trough of the bank switches is 0.10 to 0.16 V against the 0.2 V that the off bias was meant to keep (section 6.1), and the core's small-signal loop gain at code 11 is 1.25 to 1.58 against the aimed 2 (section 6.5). The band-select logic's offsets still come from a calibration that the IP does not hold, and the calibration mode is not built (review finding R36). The six blocks are drawn but not yet assembled into one cell with rings and pins, so the IP's area is the sum of the blocks' and start-up has not been run on an extracted whole. The drawn regulator lifts vreg to 1.61 V within 30 ns after release at ff_hot, before its loop takes hold (section 5.2), which stays within the 1.98 V supply.

The CI run of section 2 used 3.06 core-hours and took 27.8 minutes, within the 3.5 core-hours that CI may use and the 30-minute aim, but over the aim of 3 core-hours. The runs of commits 53f0958 and 5c942c3 on the same machine, of the same circuits, used 2.90 and 3.11 core-hours and 26.7 and 28.1 minutes, so this machine's spread between runs straddles the 3 core-hour aim. Its machine ran the benches that the regulator's mend leaves alone 7 to 60 % longer than the machine of the run of commit 505c56d (1.98 core-hours, 19.1 minutes), and the whole bench now runs at ten settings (section 6.1). An earlier run of the previous step, which shared the machine with design runs, used 3.32 core-hours and 32 minutes, so a loaded machine can still miss the wall-time aim. Some benches hold elements that are not the kit's. The frequency testbench (benches/tank_tb.inc) keeps the left-out converter's input as an ideal 7 fF on each I output. The loop and loadstep benches load vreg with an ideal current sink besides the extracted core, which stands for the core's current at the two loads of the specification. The converter bench drives the converter from ideal pulses with 150 ps edges behind the divider's own 0.69 kOhm load resistors, and the divider and TSPC benches drive the tank nodes from ideal sines behind the tank's own resistance. The bias bench and the design bench benches/core_current.sp, which no row uses, read currents through 0 V sources in the blocks' leads. Design failures met on the way are kept in the record Design failures, and the review of the plan and of the built IP in the rostank design review record, both in the doc folder.
