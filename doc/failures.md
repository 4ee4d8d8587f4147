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
| Operating point out of regulation after netlisting | Devices placed on top of each other put net labels on shared coordinates, and xschem joins pins that share a coordinate. | Every device gets its own place in the schematic, and the schematic generator refuses two pins on one coordinate. |
| Phase margin read as 50 to 75 degrees while a peak above 0 dB sat near 100 MHz at 0.5 mA | The loop bench took the first 0 dB crossing. An under-damped inner pole pair (inner Miller capacitor 0.45 pF) raised the gain above 0 dB again. | The loop bench takes the last 0 dB crossing and prints the gain margin. The inner Miller capacitor went back to about 0.8 pF and the output capacitor to about 5.5 pF, raising the worst gain margin from 3.7 to 6.1 dB. |
| Bias outputs moved 2 to 3 %/V with vdd | The nfet mirror feeding the pfet reference had its drain moving with vdd and was only weakly saturated, because pfet_01v8 needs 1.2 to 1.4 V of source-gate voltage here. | Wide nfet cascodes gated from the input diode and wider pfet units, giving 0.6 %/V. |
