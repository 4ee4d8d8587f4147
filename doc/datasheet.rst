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
pin. The tank coil is a 1.78 nH differential inductor with a Q of 10 at
4.5 GHz, placed outside the drawn core.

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
                         +---150 uA----------> rostank_vco                     |
                         |                     core, bank (code3 to code0),    |
                         |                     varactor (vtune)                |
                         |                         | tankp, tankn              |
                         |                     coil 1.78 nH, Q 10, off-core    |
                         |                         |                           |
                         +---20 uA-----------> rostank_cml_div2 ---------------+
                                                   |-- out2p, out2n (I)
                                                   |-- out2qp, out2qn (Q)
                                               rostank_cml2cmos
                                                   |
                                               rostank_tspc_div2 --> out4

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
"Extracted core" means that rostank_vco is its extracted layout and every
other block is its schematic, and "schematic" means that every block is its
schematic. The Run column names the run that made the figure. "CI 293f342"
is the clean-clone CI run of commit 293f342 recorded in section 2 of the
project's README, where every row of the specification was met. The model's
row compares the model with the extracted core at each corner.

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
     - 3031.4
     - 3180.7
     - 3336.4
     - MHz
     - at most 3450
     - extracted core
     - CI 293f342
   * - Highest frequency, code 0 at vtune 1.2 V
     - 5212.7
     - 5233.4
     - 5258.8
     - MHz
     - at least 4990
     - extracted core
     - CI 293f342
   * - Least overlap of adjacent codes
     - 67.49
     - 78.53
     - 87.27
     - MHz
     - at least 0
     - extracted core
     - CI 293f342
   * - Lowest frequency, worse of -40 and 85 C
     - 3040.6
     - 3183.5
     - 3336.4
     - MHz
     - at most 3450
     - extracted core
     - CI 293f342
   * - Highest frequency, worse of -40 and 85 C
     - 5148.0
     - 5199.6
     - 5261.4
     - MHz
     - at least 4990
     - extracted core
     - CI 293f342
   * - Highest frequency, drawn core with the regulator and the divider's input, worse of -40 and 85 C
     - 5146.8
     - 5198.1
     - 5259.9
     - MHz
     - at least 4990
     - extracted core
     - CI 293f342
   * - Pushing from vdd at 4.8 GHz
     - 0.0369
     - 0.308
     - 0.835
     - MHz/V
     - at most 6
     - extracted core
     - CI 293f342
   * - Supply current at 4.8 GHz
     - 
     - 5.32
     - 
     - mA
     - at most 10
     - extracted core
     - CI 293f342
   * - Regulator rejection of vdd ripple at 1 MHz
     - 27.77
     - 27.77
     - 28.07
     - dB
     - at least 20
     - extracted core
     - CI 293f342
   * - Regulator phase margin, worse of 0.5 and 8 mA load
     - 76.27
     - 76.76
     - 76.76
     - deg
     - at least 50
     - schematic
     - CI 293f342
   * - Start-up to 80 % of the final swing after power-down release
     - 28
     - 58
     - 92
     - ns
     - at most 500
     - extracted core
     - CI 293f342
   * - Lowest frequency divided correctly at /2 and /4
     - 3031.6
     - 3180.8
     - 3336.5
     - MHz
     - at most 3450
     - extracted core
     - CI 293f342
   * - Highest frequency divided correctly at /2 and /4
     - 5209.8
     - 5233.2
     - 5259.2
     - MHz
     - at least 4990
     - extracted core
     - CI 293f342
   * - Error of the /2 output against half the VCO frequency
     - 6.6e-04
     - 1.1e-03
     - 1.1e-03
     - %
     - at most 0.05
     - extracted core
     - CI 293f342
   * - Error of the /4 output against a quarter of the VCO frequency
     - 7.3e-04
     - 1.4e-03
     - 5.4e-03
     - %
     - at most 0.05
     - extracted core
     - CI 293f342
   * - IP current from vdd in power-down
     - 1.4e-04
     - 4.1e-03
     - 1.16
     - uA
     - at most 2
     - extracted core
     - CI 293f342
   * - Phase noise at 1 MHz offset from 4.8 GHz, estimate
     - 
     - -115.6
     - 
     - dBc/Hz
     - at most -100 (stretch)
     - extracted core
     - CI 293f342
   * - Frequency error of the model against the transistors, worst of 24 points
     - 0.197
     - 0.275
     - 0.275
     - %
     - at most 0.5
     - model against extracted core
     - CI 293f342

Ten mismatch samples at tt give a lowest frequency of at most 3181.6 MHz, a
highest frequency of at least 5228.8 MHz and an overlap of at least
78.20 MHz. At slow transistors, -40 C and 1.98 V, the /2 output shows an
error of 0.0032 % in its count and the /4 output an error of 0.00097 %.

5 Tuning curves
===============

Figure 1 shows the VCO frequency against vtune at tt for each of the 12
codes. The lines are the real-number model's curves, and the markers are
the transistor runs of the model bench. Dots are the points compared with
the model, and squares are the points that its coefficients were fitted
to. The figure is drawn by `make plots` from the model bench's log of
`make model-tables` at commit 0e1bee1 (extracted core), and its title names
that run.

.. figure:: rostank_tuning_curves.png
   :alt: VCO frequency against vtune for codes 0 to 11 at tt

   Figure 1: tuning curves at tt, model and transistors

6 Start-up
==========

Figure 2 shows the tank swing after power-down release at tt, at code 11 and
vtune 0.2 V, where the tank impedance is lowest. The swing is half the
tank's differential peak-to-peak in 2 ns slices, printed every 4 ns by the
whole bench in the CI run of commit 293f342 (extracted core). The
regulator brings vreg up within about 40 ns, and the swing reaches 80 % of
its final 0.893 V 58 ns after release. Over the three corners start-up
takes 28 to 92 ns.

.. figure:: rostank_startup.png
   :alt: tank swing against time after power-down release at tt

   Figure 2: start-up from power-down release at tt, extracted core

7 Channels
==========

The table lists the 27 channels with the output that carries each, the VCO
frequency, and the code and tuning voltage that the model's channel table
picks at tt. The channel table takes, for each channel, the code whose tuning voltage
lies closest to 0.7 V among the codes that reach the channel within 0.2 to
1.2 V. The codes and tuning voltages are the model's at tt, from the tt
table of `make model-tables` at commit 0e1bee1, which is the committed
table that the band-select logic holds.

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
     - 9
     - 0.790
   * - 1
     - 906
     - /4
     - 3624
     - 7
     - 0.562
   * - 2
     - 908
     - /4
     - 3632
     - 7
     - 0.589
   * - 3
     - 910
     - /4
     - 3640
     - 7
     - 0.614
   * - 4
     - 912
     - /4
     - 3648
     - 7
     - 0.638
   * - 5
     - 914
     - /4
     - 3656
     - 7
     - 0.661
   * - 6
     - 916
     - /4
     - 3664
     - 7
     - 0.684
   * - 7
     - 918
     - /4
     - 3672
     - 7
     - 0.707
   * - 8
     - 920
     - /4
     - 3680
     - 7
     - 0.730
   * - 9
     - 922
     - /4
     - 3688
     - 7
     - 0.752
   * - 10
     - 924
     - /4
     - 3696
     - 7
     - 0.776
   * - 11
     - 2405
     - /2
     - 4810
     - 1
     - 0.891
   * - 12
     - 2410
     - /2
     - 4820
     - 1
     - 0.910
   * - 13
     - 2415
     - /2
     - 4830
     - 0
     - 0.492
   * - 14
     - 2420
     - /2
     - 4840
     - 0
     - 0.510
   * - 15
     - 2425
     - /2
     - 4850
     - 0
     - 0.527
   * - 16
     - 2430
     - /2
     - 4860
     - 0
     - 0.543
   * - 17
     - 2435
     - /2
     - 4870
     - 0
     - 0.560
   * - 18
     - 2440
     - /2
     - 4880
     - 0
     - 0.575
   * - 19
     - 2445
     - /2
     - 4890
     - 0
     - 0.591
   * - 20
     - 2450
     - /2
     - 4900
     - 0
     - 0.606
   * - 21
     - 2455
     - /2
     - 4910
     - 0
     - 0.621
   * - 22
     - 2460
     - /2
     - 4920
     - 0
     - 0.636
   * - 23
     - 2465
     - /2
     - 4930
     - 0
     - 0.650
   * - 24
     - 2470
     - /2
     - 4940
     - 0
     - 0.665
   * - 25
     - 2475
     - /2
     - 4950
     - 0
     - 0.679
   * - 26
     - 2480
     - /2
     - 4960
     - 0
     - 0.693

8 Power-down
============

With pd high, the regulator pulls its pass gate to vdd, discharges vreg and
holds its second stage's mirror off, the bias block turns every current
off, and out4 is driven low. The table gives the IP's own current from vdd
at each corner, with pd high from the start of a 20 us transient (powerdown
bench in the CI run of commit 293f342, extracted core). The IP's current is the supply's less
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
     - 0.0041 uA
     - 20.18 uA
     - 0.0004 mV
   * - ss_cold
     - 0.00014 uA
     - 20.17 uA
     - below 0.0001 mV
   * - ff_hot
     - 1.16 uA
     - 20.20 uA
     - 0.21 mV

The project holds the power-down current to at most 2 uA at every corner,
a share of the few microamperes that a sleeping 802.15.4 node allows its
whole microcontroller at 85 C. Most of the current at ff_hot is the
leakage of minimum-length logic in the TSPC divider, the converter and the
bias block, about 0.8 uA in a design run. The regulator's pass device is
drawn at L 0.18 um rather than the minimum 0.15 um, which would leak about
31 uA at ff_hot.

9 Phase noise
=============

The phase noise at 1 MHz offset from 4.8 GHz is estimated at -115.6 dBc/Hz
at tt on the extracted core, against the specification's stretch aim of
-100 dBc/Hz (CI 293f342). ngspice has no periodic noise analysis, so the
tank's equivalent noise current is taken from .noise at the balanced
operating point and turned into phase noise with an impulse sensitivity of
rms 1/sqrt(2) and the tank's charge swing from a short transient.

10 Layout
=========

rostank_vco, which holds the core, the bank and the varactor, is drawn in
Magic with the kit's device generators. The cell measures 163.3 by 263.7 um,
an area of 43,062 um2 (signoff's rostank_vco.area_um2 figure). It has no DRC
error and matches its schematic in LVS. The tank's axis runs vertically
through the cell, with tankp on its left and tankn on its right, and both
tank nodes leave the top edge on metal5 for the coil. The coil, the
regulator, the bias block and the prescaler are not drawn. Figure 3 shows
the drawn cell.

.. figure:: rostank_vco_layout.png
   :alt: layout of rostank_vco

   Figure 3: drawn rostank_vco
