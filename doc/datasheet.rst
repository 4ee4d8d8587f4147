.. ----------------------------------------------------------------------
.. datasheet.rst  rostank wideband LC VCO datasheet
.. ----------------------------------------------------------------------

=====================================
rostank wideband LC VCO for SKY130
=====================================

1 Description
=============

rostank is a wideband LC VCO hard IP on SKY130 for the IEEE 802.15.4 radio
of a wireless microcontroller. One complementary cross-coupled oscillator
covers 3.45 to 4.99 GHz. It is tuned by a 4-bit binary MIM bank, of which
codes 0 to 11 are used, and by an inversion-mode MOS varactor on the vtune
pin. The tank coil is a 1.66 nH differential inductor with a Q of 10 at
4.5 GHz, placed outside the drawn core on 12 um metal5 leads.

The core runs from its own 1.45 V regulator, which rejects the noisy 1.8 V
rail that the IP shares with the microcontroller's logic and also powers the
core down. A CML divide-by-2 loads the tank and gives the 2.4 GHz band in I
and Q. A TSPC divide-by-2 after it gives the sub-GHz bands at a quarter of
the VCO frequency.

The block diagram below shows the signal path and the supplies.

.. code-block:: text

    vdd 1.8 V (shared) --+-------------------------+---------------------------+
                         |                         |                           |
    ibias 20 uA --> rostank_bias ---10 uA---> rostank_ldo (vref 0.8 V, pd)     |
                         |                         | vreg 1.45 V               |
                         +---210 uA----------> rostank_vco                     |
                         |                     core, bank (code3 to code0),    |
                         |                     varactor (vtune)                |
                         |                         | tankp, tankn              |
                         |                     coil 1.66 nH, Q 10, off-core    |
                         |                         |                           |
                         +---20 uA-----------> rostank_cml_div2 ---------------+
                                                   |-- out2p, out2n (I)
                                                   |-- out2qp, out2qn (Q)
                                               rostank_cml2cmos
                                                   |
                                               rostank_tspc_div2 --> out4

Every block of the diagram is drawn and its figures in this datasheet
come from its extracted layout unless a figure says otherwise (section 11).

2 Pins
======

The IP is instantiated as the subcircuit rostank, whose pins are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.8 V rail, shared with the microcontroller's logic
   * - vss
     - supply
     - Ground
   * - vref
     - input
     - 0.8 V reference for the regulator
   * - ibias
     - input
     - 20 uA bias current, sourced into the pin
   * - pd
     - input
     - Power-down, 1.8 V CMOS, high stops the oscillator
   * - code3 to code0
     - input
     - Bank code, 1.8 V CMOS, static, codes 0 to 11 (code 0 is the highest frequency)
   * - vtune
     - input
     - Tuning voltage, higher is a higher frequency
   * - out2p, out2n
     - output
     - CML output at half the VCO frequency, I phase
   * - out2qp, out2qn
     - output
     - CML output at half the VCO frequency, Q phase
   * - out4
     - output
     - CMOS output at a quarter of the VCO frequency

3 Operating conditions
======================

The IP is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage, vdd
     - 1.71
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Bias current into ibias
     -
     - 20
     -
     - uA
   * - Reference voltage, vref
     -
     - 0.8
     -
     - V
   * - Tuning voltage, vtune
     - 0.2
     -
     - 1.2
     - V
   * - Bank code
     - 0
     -
     - 11
     -
   * - Load on each /2 output (out2p, out2n, out2qp, out2qn)
     -
     -
     - 20
     - fF
   * - Load on out4
     -
     -
     - 50
     - fF

The figures of this datasheet hold at these loads, and heavier loads can
stop out4 at ss_cold, because out2p and out2n also clock the IP's own
converter and TSPC divider.

The figures in this datasheet are simulated in ngspice at the corners
below, with the kit's resistor and capacitor corners as listed.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.71 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low

4 Electrical characteristics
============================

The table gives each figure as its least value over the three corners, its
value at tt and its greatest value over the corners. Rows that hold at tt
alone have a typical value only. The Netlist column says what was simulated.
"Extracted IP" means that every block is its extracted layout, with the
coil, its leads and the bank trunk as hand estimates. The Run column names
the run that made the figure. "CI 1a4f9d1" is the clean-clone CI run of
commit 1a4f9d1 recorded in section 2 of the project's README, where every
row of the specification was met. Rows marked "project" are the project's
own limits beyond the specification, and three of them are not met. The
model's rows compare the model with the extracted IP at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 14 14 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist
     - Run
   * - Lowest frequency, code 11 at vtune 0.2 V
     - 3012.4
     - 3160.4
     - 3317.9
     - MHz
     - at most 3450
     - extracted IP
     - CI 1a4f9d1
   * - Highest frequency, code 0 at vtune 1.2 V
     - 5197.9
     - 5228.8
     - 5257.6
     - MHz
     - at least 4990
     - extracted IP
     - CI 1a4f9d1
   * - Least overlap of adjacent codes
     - 50.93
     - 62.34
     - 71.26
     - MHz
     - at least 0
     - extracted IP
     - CI 1a4f9d1
   * - Lowest frequency, worse of -40 and 85 C
     - 3022.2
     - 3164.2
     - 3317.9
     - MHz
     - at most 3450
     - extracted IP
     - CI 1a4f9d1
   * - Highest frequency, worse of -40 and 85 C
     - 5140.3
     - 5195.4
     - 5260.3
     - MHz
     - at least 4990
     - extracted IP
     - CI 1a4f9d1
   * - Highest frequency, drawn core with the drawn regulator, bias block and divider, worse of -40 and 85 C
     - 5136.9
     - 5190.9
     - 5255.2
     - MHz
     - at least 4990
     - extracted IP
     - CI 1a4f9d1
   * - Pushing from vdd at 4.8 GHz
     - 0.235
     - 0.325
     - 0.325
     - MHz/V
     - at most 6
     - extracted IP
     - CI 1a4f9d1
   * - Supply current at 4.8 GHz
     - 
     - 6.02
     - 
     - mA
     - at most 10
     - extracted IP
     - CI 1a4f9d1
   * - Regulator rejection of vdd ripple at 1 MHz
     - 23.87
     - 23.87
     - 24.00
     - dB
     - at least 20
     - extracted IP
     - CI 1a4f9d1
   * - Regulator rejection of vdd ripple at 1 MHz, worse of -40 and 85 C
     - 22.08
     - 22.99
     - 23.94
     - dB
     - at least 20
     - extracted IP
     - CI 1a4f9d1
   * - Regulator rejection of vdd ripple at 10 MHz
     - 16.67
     - 18.20
     - 20.86
     - dB
     - at least 20 (project, not met)
     - extracted IP
     - CI 1a4f9d1
   * - Regulator rejection of vdd ripple at 30 MHz
     - 15.81
     - 18.39
     - 22.38
     - dB
     - at least 20 (project, not met)
     - extracted IP
     - CI 1a4f9d1
   * - Regulator phase margin, worse of 0.5 and 8 mA load
     - 64.23
     - 65.30
     - 65.72
     - deg
     - at least 50
     - extracted IP
     - CI 1a4f9d1
   * - Regulator gain margin, worse of 0.5 and 8 mA load
     - 11.46
     - 12.70
     - 14.12
     - dB
     - at least 10 (project)
     - extracted IP
     - CI 1a4f9d1
   * - Start-up to 80 % of the final swing after power-down release
     - 32
     - 86
     - 136.0
     - ns
     - at most 500
     - extracted IP
     - CI 1a4f9d1
   * - Lowest frequency divided correctly at /2 and /4
     - 3011.7
     - 3160.2
     - 3317.9
     - MHz
     - at most 3450
     - extracted IP
     - CI 1a4f9d1
   * - Highest frequency divided correctly at /2 and /4
     - 5195.8
     - 5227.4
     - 5258.3
     - MHz
     - at least 4990
     - extracted IP
     - CI 1a4f9d1
   * - Error of the /2 output against half the VCO frequency
     - 9.9e-4
     - 2.2e-3
     - 2.2e-3
     - %
     - at most 0.05
     - extracted IP
     - CI 1a4f9d1
   * - Error of the /4 output against a quarter of the VCO frequency
     - 6.5e-4
     - 1.1e-3
     - 1.1e-3
     - %
     - at most 0.05
     - extracted IP
     - CI 1a4f9d1
   * - IP current from vdd in power-down
     - 1.3e-4
     - 5.3e-3
     - 1.59
     - uA
     - at most 2 (project)
     - extracted IP
     - CI 1a4f9d1
   * - Largest excess of a device's terminal voltage over the supply at power-down entry and release
     - 68.06
     - 69.80
     - 90.2
     - mV
     - at most 50 (project, not met)
     - extracted IP
     - CI 1a4f9d1
   * - Phase noise at 1 MHz offset from 4.8 GHz, estimate
     - 
     - -115.5
     - 
     - dBc/Hz
     - at most -100 (stretch)
     - extracted IP
     - CI 1a4f9d1
   * - Frequency error of the model against the transistors, worst of 24 points
     - 0.195
     - 0.321
     - 0.321
     - %
     - at most 0.5
     - model against extracted IP
     - CI 1a4f9d1
   * - Frequency error of the model at the far temperature, worst of 5 points
     - 0.116
     - 0.150
     - 0.283
     - %
     - at most 0.5 (project)
     - model against extracted IP
     - CI 1a4f9d1
   * - Model's pushing against the measured pushing
     - 0.001
     - 0.004
     - 0.004
     - MHz/V
     - at most 0.5 (project)
     - model against extracted IP
     - CI 1a4f9d1

Ten mismatch samples at tt give a lowest frequency of at most 3161.2 MHz, a
highest frequency of at least 5225.3 MHz and an overlap of at least
62.15 MHz. At slow transistors, -40 C and 1.98 V, the /2 and /4 outputs
show errors of 0.0011 % and 0.0021 % in their count (CI 1a4f9d1,
extracted IP).

5 Tuning curves
===============

Figure 1 shows the VCO frequency against vtune at tt for each of the 12
codes. The lines are the real-number model's curves, and the markers are
the transistor runs of the model bench. Dots are the points compared with
the model, and squares are the points that its coefficients were fitted
to. The figure is drawn by `make plots` from the model bench's log of
the CI run of commit 1a4f9d1 (extracted IP), and its title names
that run.

.. figure:: rostank_tuning_curves.png
   :alt: VCO frequency against vtune for codes 0 to 11 at tt

   Figure 1: tuning curves at tt, model and transistors

6 Start-up
==========

Figure 2 shows the tank swing after power-down release at tt, at code 11 and
vtune 0.2 V, where the tank impedance is lowest. The swing is half the
tank's differential peak-to-peak in 2 ns slices, printed every 4 ns by the
whole bench in the CI run of commit 1a4f9d1 (extracted IP). The swing
reaches 80 % of its final 0.75 V 86 ns after release. Over the three
corners start-up takes 32 to 136 ns, and over twenty crossings of supply,
temperature, transistors and passives 28 to 172 ns (design runs,
extracted IP).

.. figure:: rostank_startup.png
   :alt: tank swing against time after power-down release at tt

   Figure 2: start-up from power-down release at tt, extracted IP

7 Channels
==========

The table lists the 27 channels with the output that carries each, the VCO
frequency, and the code and tuning voltage that the model's channel table
picks at tt. The channel table takes, for each channel, the code whose tuning voltage
lies closest to 0.7 V among the codes that reach the channel within 0.2 to
1.2 V. The codes and tuning voltages are the committed band table's,
fitted by `make model-tables` with every block extracted and the
regulator mended for rejection at 1 MHz. The model bench's fresh fit in
the CI run of commit 1a4f9d1 agrees with it within 0.013 %.

.. list-table::
   :header-rows: 1
   :widths: 10 20 12 20 18 20

   * - Channel
     - Output frequency (MHz)
     - Output
     - VCO frequency (MHz)
     - Code
     - vtune (V)
   * - 0
     - 868.3
     - /4
     - 3473.2
     - 8
     - 0.535
   * - 1
     - 906
     - /4
     - 3624
     - 7
     - 0.635
   * - 2
     - 908
     - /4
     - 3632
     - 7
     - 0.659
   * - 3
     - 910
     - /4
     - 3640
     - 7
     - 0.682
   * - 4
     - 912
     - /4
     - 3648
     - 7
     - 0.704
   * - 5
     - 914
     - /4
     - 3656
     - 7
     - 0.727
   * - 6
     - 916
     - /4
     - 3664
     - 7
     - 0.750
   * - 7
     - 918
     - /4
     - 3672
     - 7
     - 0.773
   * - 8
     - 920
     - /4
     - 3680
     - 7
     - 0.797
   * - 9
     - 922
     - /4
     - 3688
     - 7
     - 0.822
   * - 10
     - 924
     - /4
     - 3696
     - 7
     - 0.848
   * - 11
     - 2405
     - /2
     - 4810
     - 1
     - 0.904
   * - 12
     - 2410
     - /2
     - 4820
     - 1
     - 0.924
   * - 13
     - 2415
     - /2
     - 4830
     - 0
     - 0.465
   * - 14
     - 2420
     - /2
     - 4840
     - 0
     - 0.485
   * - 15
     - 2425
     - /2
     - 4850
     - 0
     - 0.504
   * - 16
     - 2430
     - /2
     - 4860
     - 0
     - 0.522
   * - 17
     - 2435
     - /2
     - 4870
     - 0
     - 0.539
   * - 18
     - 2440
     - /2
     - 4880
     - 0
     - 0.556
   * - 19
     - 2445
     - /2
     - 4890
     - 0
     - 0.573
   * - 20
     - 2450
     - /2
     - 4900
     - 0
     - 0.589
   * - 21
     - 2455
     - /2
     - 4910
     - 0
     - 0.605
   * - 22
     - 2460
     - /2
     - 4920
     - 0
     - 0.620
   * - 23
     - 2465
     - /2
     - 4930
     - 0
     - 0.635
   * - 24
     - 2470
     - /2
     - 4940
     - 0
     - 0.651
   * - 25
     - 2475
     - /2
     - 4950
     - 0
     - 0.666
   * - 26
     - 2480
     - /2
     - 4960
     - 0
     - 0.680

8 Regulator
===========

rostank_ldo regulates vreg at 1.45 V from the 0.8 V reference. Its loop is
a two-stage Miller error amplifier with the pfet pass device inside a nested
Miller loop, and vreg carries 5.5 pF of MIM decoupling in the regulator and
2.64 pF of MOS decoupling in the drawn core. The table gives the loop's
margins of the extracted regulator, measured through Middlebrook's double
injection at the divider tap with the input device's gate in place and the
extracted core on vreg, at the two load currents of the specification (loop
bench, CI run of commit 1a4f9d1).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Phase margin, 0.5 / 8 mA
     - Gain margin, 0.5 / 8 mA
     - Unity-gain frequency, 0.5 / 8 mA
   * - tt
     - 65.3 / 65.5 deg
     - 12.7 / 16.1 dB
     - 13.6 / 13.4 MHz
   * - ss_cold
     - 64.6 / 64.2 deg
     - 14.1 / 16.4 dB
     - 13.4 / 13.3 MHz
   * - ff_hot
     - 65.7 / 66.3 deg
     - 11.5 / 15.5 dB
     - 13.9 / 13.7 MHz

The rejection of vdd ripple is read with the core oscillating at code 11
and vtune 0.2 V, with the ripple applied at the source through the rail's
0.5 Ohm (whole bench, CI run of commit 1a4f9d1, extracted IP), with 1 MHz
read over the second of two ripple periods. Above the loop's 13 to 14 MHz
crossover vreg follows vdd, so the IP relies on the rail's own filtering against logic
clocks of tens of megahertz. The project's aim of 20 dB at 10 and 30 MHz
is not met.
Rejection at 1 MHz is least with slow transistors, high capacitors and
85 C, where it reads 21.99 dB at 1.98 V and 22.08 dB at 1.71 V (CI
1a4f9d1). Twenty crossings of supply, temperature, transistors and
passives read at least 21.99 dB at 1 MHz, 15.9 dB at 10 MHz and 14.3 dB
at 30 MHz (design runs, extracted IP).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - 1 MHz
     - 10 MHz
     - 30 MHz
   * - tt
     - 23.9 dB
     - 18.2 dB
     - 18.4 dB
   * - ss_cold
     - 24.0 dB
     - 20.9 dB
     - 22.4 dB
   * - ff_hot
     - 23.9 dB
     - 16.7 dB
     - 15.8 dB

The VCO frequency moves by -268.0 MHz per volt of vreg at tt, code 4 and
vtune 0.7 V (vregsens bench, design run at commit 378d953, extracted core
and schematic regulator).
Most of it comes through the varactor's gate bias, which a vreg divider
sets, so 1 mV of vreg ripple gives about 0.27 MHz of frequency deviation.

A load step of the regulator from 0.5 to 8 mA and back with 10 ns edges,
with the extracted core on vreg, gave the excursions below (loadstep
bench, design runs, extracted regulator and core).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Undershoot, step up
     - Overshoot, step down
     - Settling to 2 mV, up / down
     - Load regulation
   * - tt
     - 120.5 mV
     - 92.9 mV
     - 32.6 / 82.5 ns
     - 0.082 mV
   * - ss_cold
     - 94.6 mV
     - 75.6 mV
     - 32.8 / 65.5 ns
     - 0.094 mV
   * - ff_hot
     - 139.5 mV
     - 105.9 mV
     - 32.6 / 91.6 ns
     - 0.082 mV

At each power-down release vreg falls below vss for about a nanosecond,
so that the pass device sees vdd against vreg 70 mV beyond the supply at
tt, 90 mV at ss_cold and 90 mV at ss_cold with 1.98 V, and at ff_hot the
bias block's cascode pfet for the divider sees 68 mV beyond it, as the
divider's bias line dips below vss. Release sets the worst figure at every
corner, and the worst of all is 90.2 mV at ss_cold (pdentry bench, CI
1a4f9d1, extracted IP). The project holds this
excess to 50 mV, and it is not met.

At release the regulator's bias nodes are lifted close to their working
levels by kick capacitors from the power-down inverters, so that vreg's
10 ns average settles within 1 mV 174 ns after release at tt, 256 ns at
ss_cold and 180 ns at ff_hot (design runs of the extracted IP at code 0
and vtune 0.7 V). At ff_hot vreg first rises to 1.61 V within 30 ns,
before the loop takes hold. At entry the pull-up bias's kick capacitor has
its plate raised over about 700 ns, so that pbias stays at vdd.

9 Power-down
============

With pd high, the regulator pulls its pass gate to vdd, discharges vreg and
holds its second stage's mirror off, the bias block turns every current
off, and out4 is driven low. The table gives the IP's own current from vdd
at each corner, with pd high from the start of a 20 us transient (powerdown
bench in the CI run of commit 1a4f9d1, extracted IP). The IP's current is the supply's less
the current of the ibias pin. In power-down the ibias pin is pulled to vss,
so it still sinks the 20 uA of its source and the 0.18 uA of that source's
10 MOhm, which are given apart.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - IP current from vdd
     - ibias pin current
     - vreg
   * - tt
     - 0.0053 uA
     - 20.17 uA
     - 0.0003 mV
   * - ss_cold
     - 0.00013 uA
     - 20.16 uA
     - below 0.0001 mV
   * - ff_hot
     - 1.59 uA
     - 20.19 uA
     - 0.21 mV

The project holds the power-down current to at most 2 uA at every corner,
a share of the few microamperes that a sleeping 802.15.4 node allows its
whole microcontroller at 85 C. Most of the current at ff_hot is the
leakage of minimum-length logic in the TSPC divider, the converter and the
bias block, about 0.8 uA in a design run on the schematic blocks. The regulator's pass device is
drawn at L 0.18 um rather than the minimum 0.15 um, which would leak about
31 uA at ff_hot.

10 Phase noise
==============

The phase noise at 1 MHz offset from 4.8 GHz is estimated at -115.5 dBc/Hz
at tt on the extracted IP, against the specification's stretch aim of
-100 dBc/Hz (CI 1a4f9d1). ngspice has no periodic noise analysis, so the
tank's equivalent noise current is taken from .noise at the balanced
operating point and turned into phase noise with an impulse sensitivity of
rms 1/sqrt(2) and the tank's charge swing from a short transient.

11 Layout
=========

Each of the six blocks is drawn in Magic with the kit's device generators,
has no DRC error and matches its schematic in LVS. Every device's tap is
wired, and a tied p+ guard ring surrounds each block. The table gives each
block's size (signoff's area figures, CI run of commit 1a4f9d1). The blocks
are not yet assembled into one cell, so the total is their sum, without the
coil, which stays outside the IP, and without the wiring between blocks.

.. table::

   =================  ========  =========  ==========
   Block              Width     Height     Area
   =================  ========  =========  ==========
   rostank_vco        167.7 um  267.9 um   44,927 um2
   rostank_ldo        164.0 um  210.4 um   34,510 um2
   rostank_bias       122.4 um  168.9 um   20,679 um2
   rostank_cml_div2   58.4 um   56.4 um    3,294 um2
   rostank_cml2cmos   33.4 um   49.7 um    1,657 um2
   rostank_tspc_div2  36.6 um   29.7 um    1,084 um2
   Total                                   106,151 um2
   =================  ========  =========  ==========

In rostank_vco, which holds the core, the bank and the varactor, the
tank's axis runs vertically through the cell, with tankp on its left and
tankn on its right. The tank nodes and the bank's own trunks (bankp,
bankn) leave the top edge on metal5, where 12 um leads join them to the
coil, and the vreg and vss rails leave the same edge on metal4 between
them. The other blocks bring every pin out on metal4 or metal5 at their
edges. Figures 3 to 8 show the drawn blocks.

.. figure:: rostank_vco_layout.png
   :alt: layout of rostank_vco

   Figure 3: drawn rostank_vco

.. figure:: rostank_ldo_layout.png
   :alt: layout of rostank_ldo

   Figure 4: drawn rostank_ldo

.. figure:: rostank_bias_layout.png
   :alt: layout of rostank_bias

   Figure 5: drawn rostank_bias

.. figure:: rostank_cml_div2_layout.png
   :alt: layout of rostank_cml_div2

   Figure 6: drawn rostank_cml_div2

.. figure:: rostank_cml2cmos_layout.png
   :alt: layout of rostank_cml2cmos

   Figure 7: drawn rostank_cml2cmos

.. figure:: rostank_tspc_div2_layout.png
   :alt: layout of rostank_tspc_div2

   Figure 8: drawn rostank_tspc_div2
