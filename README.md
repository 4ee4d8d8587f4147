<!-- ---------------------------------------------------------------------
     README.md  rostank wideband LC VCO for SKY130
     --------------------------------------------------------------------- -->

# rostank

rostank is a wideband LC VCO hard IP on SKY130 for the IEEE 802.15.4 radio of a wireless microcontroller. One complementary cross-coupled oscillator covers 3.45 to 4.99 GHz, tuned by a 4-bit binary MIM bank (codes 0 to 11) and an inversion-mode MOS varactor on the vtune pin, on a 1.78 nH coil outside the drawn core. The core runs from its own 1.45 V regulator, which rejects the noisy 1.8 V rail that the IP shares with the MCU's logic and also powers the core down. A CML divide-by-2 loads the tank and gives the 2.4 GHz band in I and Q, and a TSPC divide-by-2 after it gives the sub-GHz bands at a quarter of the VCO frequency. A real-number SystemVerilog model gives the frequency against code, tuning voltage, supply and temperature, with coefficients fitted to the transistors at each corner, and its channel table feeds the band-select logic, which turns a channel number into the bank code and a tuning target.

## 1 Block diagram

The diagram shows the signal path and the supplies.

```
 vdd 1.8 V (shared) --+----------------------+--------------------------+
                      |                      |                          |
 ibias 20 uA --> rostank_bias --10 uA-->  rostank_ldo (vref 0.8 V, pd)  |
                      |  \                   | vreg 1.45 V              |
                      |   \--150 uA--> rostank_vco  core | bank (code[3:0]) | varactor (vtune)
                      |                      | tankp / tankn <==> rostank_inductor (1.78 nH, Q 10)
                      +------20 uA------> rostank_cml_div2 (AC coupled, bias from vreg)
                                             |-- out2p, out2n (I), out2qp, out2qn (Q)
                                         rostank_cml2cmos
                                             |
                                         rostank_tspc_div2 -- out4
```

rostank_vco is drawn and extracted. The other blocks are simulated from their schematics.

## 2 Results

The table below holds every locked row and the project's own rows with the limit and the worst figure at each corner, from one run of `.ci/run` (`make check`) on a clean clone of commit 293f342, with an empty HOME and PATH limited to the system's folders. It took 42 minutes 2 seconds on 8 cores and 11,068 CPU-seconds. signoff/rostank.toml and signoff/rostank_vco.toml both ended in SIGNOFF PASS, and signoff/pending holds no row. The Netlist column says what was simulated. "Extracted core" means that rostank_vco is its extracted layout and the other blocks are schematics, that is transistors with junction areas (the sign-off's table calls these "on the schematic", because not every block is drawn). The tt column of a mismatch row is the worst of its 10 samples, and a temperature, supply or load row gives the worst of its settings.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| tune_low | at most 3450 MHz | 3180.7 | 3031.4 | 3336.4 | extracted core | met |
| tune_high | at least 4990 MHz | 5233.4 | 5212.7 | 5258.8 | extracted core | met |
| tune_overlap | at least 0 MHz | 78.53 | 67.49 | 87.27 | extracted core | met |
| tune_low_mismatch | at most 3450 MHz | 3181.6 |  |  | extracted core | met |
| tune_high_mismatch | at least 4990 MHz | 5228.8 |  |  | extracted core | met |
| tune_overlap_mismatch | at least 0 MHz | 78.20 |  |  | extracted core | met |
| tune_low_temperature | at most 3450 MHz | 3183.5 | 3040.6 | 3336.4 | extracted core | met |
| tune_high_temperature | at least 4990 MHz | 5199.6 | 5148.0 | 5261.4 | extracted core | met |
| pushing | at most 6 MHz/V | 0.308 | 0.835 | 0.0369 | extracted core | met |
| psrr | at least 20 dB | 27.77 | 27.79 | 28.07 | extracted core | met |
| phase_margin | at least 50 deg | 76.76 | 76.40 | 76.27 | schematic | met |
| startup | at most 500 ns | 58 | 92 | 28 | extracted core | met |
| function | at most 0.05 % | 7.9e-05 | 7.6e-05 | 5.7e-14 | extracted core | met |
| function_typical | at most 0 | 0 |  |  | extracted core | met |
| divide2 | at most 0.05 % | 1.1e-03 | 6.6e-04 | 1.1e-03 | extracted core | met |
| divide4 | at most 0.05 % | 1.4e-03 | 5.4e-03 | 7.3e-04 | extracted core | met |
| divide_span_low | at most 3450 MHz | 3180.8 | 3031.6 | 3336.5 | extracted core | met |
| divide_span_high | at least 4990 MHz | 5233.2 | 5209.8 | 5259.2 | extracted core | met |
| supply_current | at most 10 mA | 5.32 |  |  | extracted core | met |
| phase_noise | at most -100 dBc/Hz (stretch) | -115.6 |  |  | extracted core | stretch, estimate |
| model_agreement | at most 0.5 % | 0.275 | 0.197 | 0.233 | extracted core against the model | met |
| model_channels | at most 0 | 0 | 0 | 0 | model | met |
| logic_bench | at most 0 | 0 |  |  | model in Icarus, tables of the three corners | met |
| logic_reset | at most 0 | 0 |  |  | RTL in Icarus | met |
| flow_setup | at least 0 ns | 3.80 |  |  | routed, slow and fast libraries | met |
| flow_hold | at least 0 ns | 0.253 |  |  | routed, slow and fast libraries | met |
| flow_violations | at most 0 | 0 |  |  | routed | met |
| flow_derate | at least 5 % | 5 |  |  | routed | met |
| divide2_cold_high_supply | at most 0.05 % |  | 3.2e-03 |  | extracted core | met |
| divide4_cold_high_supply | at most 0.05 % |  | 9.7e-04 |  | extracted core | met |
| power_down_current | at most 2 uA | 4.1e-03 | 1.4e-04 | 1.16 | extracted core | met |
| model_table | at most 0.05 % | 7.5e-03 | 1.0e-03 | 0 | model | met |
| span_high (rostank_vco) | at least 4990 MHz | 5198.1 | 5146.8 | 5259.9 | extracted core | met |

The push bench held code 1 at 4817.1 MHz (tt), code 0 at 4777.1 MHz (ss_cold) and code 1 at 4776.7 MHz (ff_hot), and its two windows after the supply step agreed within 0.02 MHz/V at every corner (section 6.4). The tune bench reads the high edge slightly low, because its 1.2 V leg follows code steps that turn units off (section 6.1). The phase noise figure is an estimate from .noise at the balanced operating point and the tank's charge swing, because ngspice has no periodic noise analysis. The rows divide2_cold_high_supply and divide4_cold_high_supply are the project's own, kept from the crossing runs (section 6.6), and so are power_down_current (section 5.2) and model_table (section 5.5). The model rows compare the model with the extracted core at each corner, and the logic and flow rows run once, with their own corners. The rostank datasheet (doc/datasheet.rst) gives the pins, operating conditions, electrical characteristics at each corner, tuning curves, start-up, the channel table, power-down current, the phase-noise estimate and the layout.

## 3 Set-up and use

The project needs the SKY130 PDK (sky130A under $PDK_ROOT), ngspice, xschem, Magic, Icarus Verilog, the stock OpenROAD flow (OpenROAD and Yosys, with its scripts under $FLOW_HOME), python3 with pytest, numpy and matplotlib, make, and the sign-off command `signoff`. `signoff` is the project's sign-off tool. It runs the benches at every corner and mismatch sample, checks the drawn core's DRC and LVS, holds each figure to its limit, and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all set-up and work on a fresh machine.

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic, draws and extracts rostank_vco, and runs the whole IP at the typical corner (code 5, vtune 0.7 V) through `signoff sim`, printing frequency, swing, vreg and supply current |
| `make check` | runs the tests of the project's measurements, draws and extracts rostank_vco, then runs `signoff run` on both configurations in signoff/ side by side, and prints each one's log once both are done |

Both take the kit from $PDK_ROOT with the sign-off's own model files, so `make` and the sign-off agree on a figure. `.ci/run` installs what is missing from Debian's packages (python3-pytest, python3-numpy and python3-matplotlib where the first python3 on PATH lacks one of them, Magic and Icarus Verilog where they are absent), stops if OpenROAD, Yosys or the stock flow is missing, and calls `make check`. Other targets are `make netlist`, `make layout` (the GDS of rostank_vco under build/layout), `make extract` (its extracted netlist), `make layout-png` (the picture in section 5.4, with $PYTHON_EXE's KLayout module), `make test`, `make signoff`, `make bank-unit` (the block run of one bank unit), `make model-tables` (the model's committed coefficient tables and the band table, section 5.5), `make logic` and `make flow` (the band-select benches and its stock flow, section 5.6) and `make plots RUN=FOLDER LABEL=...` (the datasheet's figures from a run's logs).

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

The core is a pfet_01v8 pair (80 um, L 0.15) cross-coupled at DC with its sources on vreg, and an nfet_01v8_lvt pair (40 um) cross-coupled through 0.4 pF MIM capacitors with its gates biased through res_high_po from a 150 uA diode. The diode is one 4 um finger of the pair's, so each pair device is ten times it. The core current is therefore set by ibias and not by vreg, and the tank's common mode settles at vreg less the pfet's source-gate voltage. The tank coil is a lumped 1.78 nH differential inductor with a series loss for Q 10 at 4.5 GHz (spice/rostank_inductor.spice). It is kept outside the drawn core, and the kit has no inductor model, so it is a plain L and R. The first cut used 2.0 nH. The drawn core carries more capacitance than the schematic's estimate (section 5.4), and this wiring does not scale with the inductance, so the coil was lowered to center the tuning range between its two limits.

The bank holds 15 binary-weighted units in four bits. Each unit is a pair of 8.8 x 8.8 um cap_mim_m3_1 capacitors with one nfet_01v8_lvt switch (36 um) between them, and every unit is its own instance so that mismatch is drawn per unit. Switch gates are driven from vreg. An off unit's nodes are biased at 0.70 V from a vreg divider through res_high_po, and a transmission gate per bit connects the bias line to that divider or to ground.

The varactor is a pair of inversion-mode nfet_01v8_lvt devices (120 um, L 0.5) with source and drain on vtune, coupled to the tank through 2.1 pF MIM capacitors. Their gates sit at 1.2 V from a 1.4 kOhm vreg divider through 2.95 kOhm res_high_po resistors, so the C-V step lies inside 0.2 to 1.2 V of vtune whatever the tank's common mode. Higher vtune gives a higher frequency.

The first cut carried estimated wire loads of 130 fF from each tank node to ground and 5 fF across it (70 fF differential). The drawn core replaced them with its extracted wiring, and only the coil's leads outside the cell stay as an estimate (13.4 fF from each tank node to ground, the subcircuit rostank_coil_leads beside the coil in spice/rostank_inductor.spice), which rostank and the frequency testbench both place.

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

rostank_ldo regulates 1.45 V from the 0.8 V reference with a res_high_po divider. Its error amplifier has two stages (an nfet_01v8_lvt input pair with a pfet mirror, then a non-inverting stage that drives the pass gate with 120 uA of pull-up), and the pfet_01v8 pass device (960 um at L 0.18, nf 96) sits inside the nested Miller loop. The outer Miller capacitor runs from vreg to the first stage's output and the inner one from vreg to the pass gate, so the output pole splits and stays above the 22 MHz crossover at 0.5 mA. The output carries 5.5 pF of MIM decoupling. Power-down pulls the pass gate to vdd, discharges vreg and turns every current off. It also holds the second stage's mirror node at vss, because otherwise the leakage of the switch that opens that stage is mirrored six times onto the pass gate. The pass device was first 800 um at the minimum length of 0.15 um, and in power-down it leaked 32 uA at ff_hot with its gate at vdd and vreg held at vss. At L 0.18 a single device leaks 300 times less (0.11 against 35 uA at ff, 85 C and 1.98 V, design runs), and the width grew with the length to keep the dropout. The longer gate lowered the loop's gain margin at 0.5 mA and ff_hot from 5.6 to 3.6 dB, while the phase margin stayed at 76 degrees (loop bench, design runs). At release, MIM kick capacitors from the power-down inverters move the slow bias nodes close to their working levels, so vreg settles in about 40 ns at tt.

rostank_bias takes the 20 uA from the ibias pin and hands each block its own current through cascoded pfet mirrors: 10 uA to the regulator, 150 uA to the core and 20 uA to the CML divider. Each block sinks its current in its own diode-connected nfet. Power-down turns every output off. The core's fifteen mirror units load the pfet mirror's gate line, so its power-down kick capacitor is 44 x 44 um.

### 5.3 Prescaler

rostank_cml_div2 is an AC-coupled CML master-slave divider on the 1.8 V rail with 0.8 mA per latch, mirrored from its 20 uA. Its inputs connect to the tank through 4 x 4 um MIM capacitors (about 35 fF) and are biased at 0.95 V from vreg. The clock pair's gate charge moves with vdd, and the small coupling capacitors keep that charge from the tank, which is the largest path of supply pushing (section 6.4). The master gives the I outputs and the slave the Q outputs. rostank_cml2cmos is a self-biased, AC-coupled nfet_01v8_lvt differential amplifier with two inverters, and rostank_tspc_div2 is a nine-transistor TSPC divider with an output driver. Power-down stops the CML and converter currents, forces every TSPC node to a defined level and drives out4 low.

### 5.4 Drawn core

rostank_vco (core, bank and varactor) is drawn by one Magic script, layout/rostank_vco.tcl, which places the kit's device generators and draws every wire as plain boxes and vias. `make layout` writes build/layout/rostank_vco.gds. The cell measures 163.3 by 263.7 um (43,062 um2, signoff's rostank_vco.area_um2). It has no DRC error in the kit's KLayout deck or in Magic's full rules, and it matches its schematic in LVS.

The tank's axis runs vertically through the cell. tankp lies to its left and tankn to its right, each on a 4 um metal5 trunk that leaves the top edge for the off-core coil. The fifteen bank units sit along the axis, each with its switch on the axis between its two unit capacitors, whose top plates land on the trunks. Position p from 1 to 15 holds a unit of bit 3 less the number of trailing zeros of p, so each bit's units lie symmetrically about the centre unit. The units' bias resistors run outwards to their bit's bias lines at both edges, and each bit's code inverters and bias switches sit at the left edge beside one of its units. The varactor is mirrored about the axis above the bank, and the core sits at the top. Each cross-coupled pair is one interdigitated row of two-finger units with a dummy finger at each end, and the nfet pair's coupling capacitors and bias resistors are mirrored on either side.

Figure 1 shows the drawn core (`make layout-png`).

![Figure 1: drawn rostank_vco](doc/rostank_vco_layout.png)

Every bench that holds rostank_vco simulates its extracted netlist. `make extract` flattens the GDS in Magic, extracts its capacitance (scripts in layout/), and merges the parallel fingers of each device into one instance with the summed width and junctions and the finger count as nf, as the schematic writes them (scripts/merge_fingers.py, with tests). Magic writes each finger apart, about 190 transistors against the schematic's 52, which doubled every bench's run time. The sign-off checks that this netlist matches the schematic and holds at least half of Magic's own capacitance. A span run at tt and 85 C read 4878.4 MHz from the merged netlist against 4876.5 MHz from Magic's own, in 68 s against 127 s (2.0 nH, design runs). The extraction holds 1709.9 fF of wiring in all (signoff's rostank_vco.wiring_fF).

The table compares the tuning edges of the schematic, with the coil's 13.4 fF leads but no other wire estimate, with the extracted core, from tune runs at 1.78 nH. The schematic figures are from `signoff sim signoff/rostank.toml tune --schematic --samples 0`, and the extracted ones from the CI run of commit 97d3330, both with the tune bench at 8 ps and the regulator's first pass device.

| Corner | Code 11 at 0.2 V, schematic | Code 11 at 0.2 V, extracted | Code 0 at 1.2 V, schematic | Code 0 at 1.2 V, extracted |
|---|---|---|---|---|
| tt | 3356.9 MHz | 3180.7 MHz | 6440.1 MHz | 5232.5 MHz |
| ss_cold | 3185.1 MHz | 3031.4 MHz | 6450.5 MHz | 5212.0 MHz |
| ff_hot | 3537.8 MHz | 3336.4 MHz | 6445.3 MHz | 5256.8 MHz |

At tt the extracted wiring adds 176.6 fF of differential tank capacitance at code 0 (343.1 against 519.8 fF, from the two frequencies and 1.78 nH) and 143.8 fF at code 11, against 65 fF for wiring in the code-0 budget of section 5.1. The tank nodes themselves extract to about 70 fF a side (54 fF to vss and vreg, 12.7 fF from tankp to tankn), less than the first cut's estimate. The rest sits in the bank and the varactor. Each bank switch node carries 14.5 fF besides its unit capacitor (6.1 fF across the switch inside the generated device, 5.0 fF to vss, 2.7 fF to the gate lines), which adds about 200 fF a side through the off units at code 0, and the varactor's gate node carries 40 fF, mostly the bottom plate of its 32 um coupling capacitor. This breakdown was read from Magic's extracted netlist at 2.0 nH, and the share of each part in the frequency is a hand estimate.

### 5.5 Real-number model

rostank_model (model/rostank_model.sv) gives the VCO frequency against code, vtune, vdd and temperature in Icarus Verilog. Its load task reads one coefficient table per corner from model/coefficients/, and stops on a missing file, a missing, unknown or repeated name, or a garbled line. The model is the tank's equation. The capacitance is a fixed part, one capacitance for each bank bit that is on, and the varactor's step, 0.5 S (1 - tanh((vtune - v_c)/w)), on the 1.78 nH coil, f = 1/(2 pi sqrt(L C)). A supply term and a temperature term multiply the frequency.

The varactor's step is averaged over the swing on its gate, so its width w is 0.34 times the tank swing. This factor is derived and not fitted, because three tuning voltages cannot tell a width from a span. A sharp step averaged over a sine of amplitude a looks like a tanh of width pi a/4, and the gate sees about 0.87 of its tank node's half of the swing. The swing falls by a fitted ratio for each bit that is on and rises slightly with vtune, and the step's span and centre move slightly with it. Every coefficient is fitted on codes 0, 1, 2, 4 and 8 at 0.2, 0.7 and 1.2 V only, so that each bit is seen alone and the comparison at 0.45 and 0.95 V tests the interpolation. The supply and temperature terms come from code 4 at 0.7 V, the middle of the codes and of the tuning range.

The model bench (scripts/model_bench.py, a command bench of the sign-off) runs at each corner on the blocks that load the tank, with the extracted core. One settled transient at 10 ps holds the 15 fit points and the 24 comparison points (all 12 codes at 0.45 and 0.95 V), then returns to code 4 at 0.7 V while vdd steps to the far end of its range, and reads that setting again 300 ns later. A second transient of 0.22 us repeats the setting at the far end of -40 to 85 C. The script fits the table (numpy), checks that Icarus and the fit's own equations agree within 1e-7, runs the comparison and the channel table in Icarus (benches/model_tb.sv), and prints error_pct, unreached and table_shift_pct. The last is how far the committed table of that corner lies from the fresh fit, worst over the 12 codes from 0.2 to 1.2 V, and the project's row model_table holds it to 0.05 %, because the logic bench reads the committed tables. `make model-tables` rewrites those tables and the band table of section 5.6 from a three-corner run.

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

The logic bench (benches/logic_tb.sv, `make logic`) holds one model for each committed table of tt, ss_cold and ff_hot. For each corner it calibrates each band's offset as the code that puts the band's middle channel nearest 0.7 V less the table's code, loads the offsets, drives channels 0 to 31 and runs clamp passes. It checks valid, the clamped code and the unreachable flag, and that the model at that corner reaches every channel with the given code between 0.2 and 1.2 V. At tt with no offset the model at vtune_target must land within 0.1 % of each channel. The reset test (benches/logic_reset_tb.sv) holds the inputs unknown through reset and counts output bits that are x or z. Both run in Icarus through scripts/logic.sh, which fails on any error in the simulator's log.

The block runs through the stock OpenROAD flow on sky130hd (`make flow`, flow/run.sh with flow/config.mk). The clock is 48 MHz, a usual bus clock of a wireless MCU. Timing is repaired at the kit's slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries with a 5 % derate, early and late, and the port budgets are read again once the clock tree is built. After routing, the flow's OpenROAD times the final database at both libraries and checks antennas, and scripts/flow_figures.py prints the worst setup and hold slack, the routing and antenna violations and the derate read back from the timing report.

## 6 Verification

### 6.1 Benches

Every bench is a plain ngspice deck in benches/. The testbench feeds vdd through 0.5 Ohm, vref through 1 kOhm, ibias from a 20 uA source with 10 MOhm in parallel, and pd, the code pins and vtune from PWL sources through 1 kOhm with 100 ps edges (benches/stimulus.inc). It loads out2p, out2n, out2qp and out2qn with 20 fF each and out4 with 50 fF. A seeded random current of 2 uA rms, stepped every nanosecond, starts the tank at about 1 mV. The push, whole, divide and pnoise benches instantiate the whole IP (benches/rostank_tb.inc). The tune, edges, channels and span benches leave out the converter and the TSPC divider, which do not load the tank, and keep the converter's input on the /2 outputs as 7 fF each (benches/tank_tb.inc). They place rostank_vco at the deck's top level on the other blocks' nets, because the sign-off maps a probe such as xvco.xbank.sp0_0 onto the extracted core's net only where it starts at the drawn cell's own instance.

The frequency benches settle the IP once from power-down release and then step code and vtune within the same run. Each point is measured in the last 10 ns of its time slot. A point counts only if its swing is at least half the settled swing, vreg moved by less than 1 mV between the two halves of the window, and the frequency of the two halves agrees within 0.1 %. A bench prints its figures only when every point counted, and a failed measure voids the run.

The trapezoidal rule turns an oscillation at f into one at atan(pi f h)/(pi h) for a step h, so every window takes its count back through f = tan(pi f h)/(pi h) (benches/window.inc). Tune, edges, channels, divide, the model and the swing of pnoise then step at 10 ps, and span at 8 ps. Against 1 ps runs, design runs read code 0 at 1.2 V 0.065 % high at tt and 0.063 % at ss_cold at 8 ps, and 0.098 % and 0.101 % at 10 ps, and code 11 at 0.2 V within 0.007 % (schematic, before the core bias change). Tune and edges stepped at 8 ps until the model and its fault arrived, and the CI run of commit bf5dd21 then took 3.56 core-hours, over the 3.5 allowed, so they went to 10 ps and span from 4 ps without the correction to 8 ps with it. A design run of tune at tt read the high edge 2.0 MHz higher at 10 ps than CI's 8 ps, and span at ss_cold and 85 C 8.7 MHz higher at 8 ps than CI's 4 ps, whose uncorrected count read it 0.14 % low. The whole bench steps at 10 ps without the correction, because none of its figures is a frequency.

A point lasts 30 ns, plus 2 ns for every bank unit that its code step turns off and 60 ns per volt of tuning step (benches/dwell.inc), because a unit turned off reads the frequency low for about 100 ns (section 5.1). The tune bench therefore climbs the codes at 0.2 V, where a low reading would widen the overlap, after one 170 ns point at code 0, and turns most units off in its 1.2 V leg, where a low reading narrows it. The edges bench gives its step to code 0 about 170 ns, and the divide bench its step to code 0 80 ns.

The tune bench also prints the voltages on one unit of bits 0 and 3 (benches/switch.inc). A window counts as settled for a unit where its bit is on or has been off for 150 ns, five times the off nodes' time constant. The settled figures are the off nodes' trough and peak and the largest voltage across any thin-oxide junction of the switch (gate to node, node to node, node to bulk). The whole run after the settle, code steps included, is printed apart. The CI run of section 2 gave these figures on the extracted core.

| Corner | Settled off-node trough | Settled off-node peak | Settled junction peak | Code steps: trough, peak, junction |
|---|---|---|---|---|
| tt | 0.111 V | 1.296 V | 1.522 V | -0.631, 1.338, 1.558 V |
| ss_cold | 0.148 V | 1.273 V | 1.502 V | -0.547, 1.299, 1.526 V |
| ff_hot | 0.104 V | 1.297 V | 1.528 V | -0.636, 1.344, 1.542 V |

The settled troughs lie below the 0.2 V that the off bias of 0.70 V was planned to keep. The off switch's gate is at 0 V, so its gate-source voltage stays below zero and it does not conduct. The code steps pull a newly opened unit's nodes to -0.64 V for a few nanoseconds.

The table lists the benches with the run time of each run in the last CI run, a clean-clone `.ci/run` of commit 895e45d, which changed only the scripts' reader of name-value tables after the run of section 2 and also ended in SIGNOFF PASS for both configurations with every fault caught. The times are taken from the files of each run's folder (the last file written, less the start of the run's first command file). Each run is one ngspice process on one core, except the model bench, which runs its two transients side by side, and the flow, which runs OpenROAD and Yosys on one thread. Both configurations start together, so for the first minutes 14 runs shared the 8 cores and those runs took longer than alone. The shell counted 10,430 CPU-seconds for the whole of `make check` (2.90 core-hours), and the table sums to 11,146 seconds, more than the shell counted, because it includes the time that runs waited for a core. That run took 36 minutes 2 seconds, and the run of section 2 took 42 minutes 2 seconds and 11,068 CPU-seconds. The column "before" gives each run's time in the CI run of commit 97d3330 (25 minutes 56 seconds, 8,971 CPU-seconds), before the model, the logic, the flow and the power-down bench, with tune and edges at 8 ps and span at 4 ps. DRC, LVS, the extraction and the layout fault took under a minute together, and the tests 53 seconds.

| Bench | Rows | What it runs | Runs in CI | Seconds a run before | Seconds a run | Seconds in all |
|---|---|---|---|---|---|---|
| push | pushing, supply_current | codes 0 to 3 at both tuning ends to find 4.8 GHz (0.48 us at 10 ps), then that setting held from its operating point for 0.93 us at 2 ps with a 50 mV vdd step at 515 ns and three windows of 500 cycles | 3 corners | 1002 to 1012 | 867 to 887 | 2624 |
| tune | tune_low, tune_high, tune_overlap and their mismatch rows | code 11 at 0.2 V after a 200 ns settle, codes 0 to 10 at 0.2 V, then 11 to 0 at 1.2 V (1.16 us at 10 ps) | 3 corners and 10 mismatch samples at tt | 223 to 302 | 198 to 269 | 3077 |
| edges | tune_low_temperature, tune_high_temperature | code 11 at 0.2 and 1.2 V after a 200 ns settle, then code 0 at 1.2 and 0.2 V (0.55 us at 10 ps) | 3 corners at -40 and 85 C | 100 to 122 | 93 to 100 | 581 |
| whole | startup, function, psrr | power-down release at code 11 and vtune 0.2 V, flat window at 300 to 400 ns, then one period of 20 mV, 1 MHz ripple on the source (1.4 us at 10 ps), and the tank swing every 4 ns up to 300 ns for the datasheet's start-up figure | 3 corners | 311 to 338 | 285 to 300 | 876 |
| channels | function_typical | 12 codes at 5 tuning voltages, 40 ns a point after a 200 ns settle (2.56 us at 10 ps) | tt | 444 | 384 | 384 |
| divide | divide2, divide4, divide_span_low, divide_span_high and the two crossing rows | codes 11 and 0 at both tuning ends with the /2 and /4 outputs counted over the tank's windows (0.55 us at 10 ps) | 3 corners and ss_cold at 1.98 V | 117 to 133 | 99 to 118 | 432 |
| pnoise | phase_noise (stretch) | .ac search for 4.8 GHz, .noise at the tank, 200 ns transient at 10 ps for the swing | tt | 94 | 67 | 67 |
| loop | phase_margin | .ac of the regulator loop broken between tap and feedback, with the bias block and a current-sink load | 3 corners at 0.5 and 8 mA | under 1 | under 1 | 3 |
| model | model_agreement, model_channels, model_table | 40 points after a 200 ns settle, the last 300 ns after a supply step (2.91 us at 10 ps), beside it 0.22 us at the other end of the temperature range, then the fit and Icarus | 3 corners | | 405 to 415 | 1232 |
| model under its planted fault | model_channels | the same, on the core redrawn with the varactor's gate bias on vss | 3 corners, two at a time | | 372 to 383 | 1135 |
| logic | logic_bench, logic_reset | rostank_band_select in Icarus around rostank_model with the committed tables of tt, ss_cold and ff_hot, then the reset test | 1, no corner | | under 1 | under 1 |
| flow | flow_setup, flow_hold, flow_violations, flow_derate | the stock OpenROAD flow on sky130hd through routing, then OpenROAD's timing of the final database at the slow and fast libraries and its antenna check | 1, no corner | | 150 | 150 |
| powerdown | power_down_current | the whole IP with pd high from the start, 20 us at a 20 ns maximum step | 3 corners | | 1 to 2 | 5 |
| span | span_high (signoff/rostank_vco.toml) | code 0 at 1.2 V from power-down release, with the regulator, the bias block and the divider's input (0.22 us at 8 ps) | 3 corners at -40 and 85 C | 132 to 156 | 91 to 102 | 580 |
| Sum | | | | 9,992 | | 11,146 |

The main job (benches/main.sp), the bank unit run (benches/bank_unit.sp) and the core current run (benches/core_current.sp) are benches of signoff/rostank.toml that no row uses, so `signoff run` leaves them out.

### 6.2 Tests

`make test` runs the tests of the project's own measurements (tests/). The frequency-step measurement of the push bench (scripts/frequency_step.py) is checked on a tank signal with a known 62 ppm step in both directions and both supply directions, on fast and slow tails after the step in both orders, on a signal with no step, and on a missing, garbled, unequal, overlapping or too short input, each of which must fail. The bench includes that pick a point's frequency, correct it for the trapezoidal rule, take a code's range, the channels reached, the start-up time, the 1 MHz ripple, the division ratio and the settled switch voltages are each run in ngspice on behavioural signals with known answers, with worst values given in both orders. The point lengths of benches/dwell.inc are checked on code sequences whose steps turn known numbers of units on and off, and a missing setting must print nothing. The finger merge of the extracted core is checked on fingers drawn in both orientations with unequal junctions, on fingers of two lengths, and on a finger without its width, a lost port and a missing file, each of which must fail.

The model's fit recovers a synthetic tank with known capacitances, supply and temperature terms of both signs and a doubled bit, interpolates between its fit points, and fits a flat tank without failing. Its worst error and its table shift are picked with unequal values in both orders, and a missing point, a garbled line and a bad or missing table must fail. In Icarus the model matches the fit's equations, the channel table picks the code nearest the middle of the tuning range and prints a channel outside every code's range as unreached, and the load task stops on a missing file, a missing, unknown or repeated name and a garbled line. The model bench runs end to end on a known tank through a stand-in for ngspice, and a garbled, short or missing log, a point that did not count, a missing supply reading, a failing simulator and a missing environment must each fail. The flow's figures are read from report excerpts of a flow run: the worst setup and hold in both corner orders, a violated hold, a derate of 2.5 % at one corner and an early derate of the wrong sign, routing and antenna counts that add, and a missing or garbled section, route or file, each of which must fail. The datasheet's plot script is checked on hand-written logs, and its start-up envelope include on a known rise in ngspice, where a garbled, short, unordered or missing log must fail.

### 6.3 Planted faults

Four planted faults stand, each a patch that `signoff run` applies to a copy of the project. tests/faults/miller_one_unit.patch edits the regulator's schematic to place the outer Miller capacitor as one unit instead of three, and phase_margin must fail with it (signoff/rostank.toml). tests/faults/layout_swap.patch swaps the gate connections of both cross-coupled pairs in the layout script, and the redrawn core must fail LVS (signoff/rostank_vco.toml). tests/faults/varactor_gate_vss.patch ties the varactor's gate bias resistors to vss instead of their divider, in the varactor's schematic and the layout script alike, and its build redraws and extracts the core, which still matches its schematic in LVS. Every code then keeps a nearly fixed frequency, and model_channels must fail at every corner. tests/faults/band_table_entry.patch gives channel 20 code 2 instead of code 0 in the band table, two bank steps away, and logic_bench must fail with it. All four were caught in the CI run of section 2.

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
| 2 ps, extracted core, CI run of section 2, regulator's pass device at L 0.18 | 0.308 | 0.835 | 0.037 |
| 20 ps, extracted core (design run) | 8.35 |  |  |

Each path from vdd to the frequency was measured in design runs outside the product (decks kept outside the repository), with one block's supply held at 1.8 V through its own 0.5 Ohm while the rest saw the step. The share of a path is the pushing of the full run less that of the run with the path held. The runs are schematic with the first cut's wire estimates and 2.0 nH, at 1 ps, with code 1 held near 4.75 GHz.

| Run | Full run | CML divider held | Regulator held | Bias block held |
|---|---|---|---|---|
| ss_cold, before the divider's mend and the core bias change | +5.57 MHz/V | -0.86 (share +6.43) | +5.96 (share -0.39) | +5.89 (share -0.32) |
| tt, after the divider's mend and the core bias change | +0.48 MHz/V | -0.54 (share +1.02) | +0.65 (share -0.17) | +0.67 (share -0.19) |

At ss_cold after both changes only the full run was repeated, and it read +0.70 MHz/V. The divider's input is the largest path. Its clock pair's gate charge moves with vdd, and the tank saw it through 6 x 6 um input capacitors. These went to 4 x 4 um, and the divider still divides at every corner and crossing. The regulator's and the bias block's shares are negative and small, so they were left as they are.

### 6.5 Core current matching

The core's bias diode was first a 0.42 x 0.15 um device, about 95 times smaller than each pair device. It is now one 4 um finger of the pair's at 150 uA. The design bench benches/core_current.sp, which no row uses, prints the core's balanced current, its small-signal loop gain at code 11 and 0.2 V, and its settled current at code 0. The table gives 30 mismatch samples at tt (`signoff sim signoff/rostank.toml core_current --corner tt --samples 30`, schematic with the first cut's wire estimates and 2.0 nH), before and after the change.

| Figure | Before: mean, sigma, range | After: mean, sigma, range |
|---|---|---|
| Balanced core current | 2.277 mA, 19.5 %, 1.214 to 3.240 mA | 2.283 mA, 6.5 %, 1.854 to 2.544 mA |
| Settled current, code 0 at 0.7 V | 2.102 mA, 3.4 %, 1.938 to 2.248 mA | 2.105 mA, 1.5 %, 2.046 to 2.164 mA |
| Loop gain, code 11 at 0.2 V | 1.617, 0.143, 1.191 to 1.865 | 1.634, 0.048, 1.491 to 1.711 |

The small-signal loop gain at code 11 is 1.64 at ss_cold and 1.40 with fast transistors and high capacitors, below the 2 that the plan aimed for. It rises only weakly with current (1.83 at 3.0 mA balanced). Start-up is met at every corner and crossing, in 32 to 102 ns against at most 500 ns.

### 6.6 Crossings

Each block's shortest bench was run once outside CI at the four crossings that the specification's ranges allow, with the extracted core, on the design before the regulator's pass device went to L 0.18 (section 5.2): slow transistors at -40 C with 1.98 V, fast transistors at 85 C with 1.71 V, and the passives against the transistors (slow with low resistors and capacitors, fast with high ones). The supply crossings run on the locked corners with `signoff sim ... --at vdd=...`, and the passive ones on the design configuration benches/crossings.toml, which `make signoff` leaves out. The edges bench runs at -40 and 85 C in each. The table gives each crossing's worst figures. Every row was met in every crossing.

| Crossing | Phase margin (loop) | Start-up, rejection, /4 error (whole) | /2 and /4 error, span (divide) | Code 11 highest, code 0 lowest (edges) | Run time |
|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, R and C high | 77.1 deg | 50 ns, 27.7 dB, 0 % | 0 %, 0.0022 % (the CI rows divide2_cold_high_supply and divide4_cold_high_supply) | 3040.4, 5147.5 MHz | 434 s |
| ff, 85 C, 1.71 V, R and C low | 73.8 deg | 58 ns, 28.1 dB, 0 % | 0.0015 %, 0.0011 %, 3336.5 to 5259.0 MHz | 3336.4, 5259.9 MHz | 566 s |
| ss, -40 C, 1.71 V, R and C low | 74.8 deg | 102 ns, 29.9 dB, 8.3e-05 % | 0.0069 %, 0.0011 %, 3326.2 to 5319.1 MHz | 3335.2, 5244.2 MHz | 595 s |
| ff, 85 C, 1.98 V, R and C high | 76.7 deg | 34 ns, 26.0 dB, 5e-14 % | 0.0011 %, 0.0011 %, 3044.0 to 5160.0 MHz | 3043.6, 5168.0 MHz | 681 s |

The divide bench is the one block bench that failed at a crossing. At slow transistors, -40 C and 1.98 V its point after the step from code 11 to code 0, then 60 ns long, read its window while the frequency still drifted 0.104 % against its 0.1 % check, so it printed no figure. The point lasts 80 ns now, and the case stands in signoff/rostank.toml as the rows divide2_cold_high_supply and divide4_cold_high_supply. A first set of crossing runs on the schematic with the 2.0 nH coil, before the drawn core, also met every row at all four crossings.

After the pass device's change, the loop and whole benches, the ones that the regulator bears on, were run again at the four crossings (design runs at commit 293f342, `signoff sim` with the same corners). The table gives their worst figures, and every row was met. The divide, edges and span benches were not run again at the crossings. At the corners, the CI run of section 2 read the divide and edges figures within 0.03 % of the CI run of commit 97d3330, before the change.

| Crossing | Phase margin (loop) | Start-up, rejection, /4 error (whole) |
|---|---|---|
| ss, -40 C, 1.98 V, R and C high | 77.4 deg | 50 ns, 27.7 dB, 7.6e-05 % |
| ff, 85 C, 1.71 V, R and C low | 74.5 deg | 60 ns, 28.1 dB, 4.3e-14 % |
| ss, -40 C, 1.71 V, R and C low | 74.9 deg | 102 ns, 29.9 dB, 0 % |
| ff, 85 C, 1.98 V, R and C high | 77.7 deg | 32 ns, 26.0 dB, 7.6e-05 % |

## 7 Open items

signoff/pending holds no row. Every row of the specification is met on the extracted core at every corner and in the mismatch run, every part is built, and the four planted faults are caught.

Three figures fall short of aims that the plan or common practice set, though no row depends on them. The settled off-node trough of the bank switches is 0.10 to 0.15 V against the 0.2 V that the off bias was meant to keep (section 6.1). The core's small-signal loop gain at code 11 is 1.40 to 1.64 against the aimed 2 (section 6.5). The regulator's gain margin at 0.5 mA and ff_hot is 3.6 dB since its pass device was lengthened for the power-down current (section 5.2), while its phase margin stays at 76 degrees.

The last CI run (commit 895e45d) used 2.90 core-hours, within the aim of 3 and the 3.5 that it may take, and the run of section 2 used 3.07. They took 36 and 42 minutes, and so missed the aim of 30 minutes. The faults run after every row, and the model's fault reruns its bench at three corners two at a time, which adds 13 to 18 minutes after the push runs end. Two benches hold elements that are not the kit's. The frequency testbench (benches/tank_tb.inc) keeps the left-out converter's input as an ideal 7 fF on each I output, and the design bench benches/core_current.sp, which no row uses, reads the core's current through 0 V sources in its supply and tank leads and still carries the first cut's wire estimates. Design failures met on the way are kept in doc/failures.md, and the review of the plan in doc/design_review.rst.
