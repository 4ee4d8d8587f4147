#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rostank_cml2cmos.py  device list of the CML to CMOS converter
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / 'scripts'))
from schematic import Sheet, four_places  # noqa: E402

sheet = Sheet('rostank_cml2cmos', 'CML to CMOS converter',
              [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'pd'), ('ipin', 'inp'),
               ('ipin', 'inn'), ('opin', 'out')],
              geometry=four_places, squares=four_places)
sheet.note('Inputs are AC-coupled and biased near 1.1 V. At the CML common mode')
sheet.note('the pair could not pull its output below the inverter threshold.')

sheet.section('input bias')
sheet.pfet_01v8('M1', 'rtop', 'pd', 'vdd', 'vdd', 1, 0.15, why='pd high: reference current off')
sheet.res_high_po('R1', 'rtop', 'vcm',   'vss', 0.35, 21,  why='L 21: 22 k, 26 uA at 1.8 V')
sheet.res_high_po('R2', 'vcm',  'nbias', 'vss', 0.35, 4.5, why='L 4.5: input bias 0.14 V above the diode')
sheet.res_high_po('R3', 'vcm',  'gatep', 'vss', 0.35, 20,  why='L 20: 21 k, corner far below 1.6 GHz')
sheet.res_high_po('R4', 'vcm',  'gaten', 'vss', 0.35, 20,  why='L 20: matched to R3')
sheet.cap_mim_m3_1('C3', 'inp', 'gatep', 4, 4, why='4 x 4: 34 fF, 85 percent of the swing')
sheet.cap_mim_m3_1('C4', 'inn', 'gaten', 4, 4, why='4 x 4: matched to C3')

sheet.section('tail current')
sheet.nfet_01v8('M2', 'nbias', 'nbias', 'vss', 'vss', 1,    0.5,        why='W 1 L 0.5: reference diode')
sheet.nfet_01v8('M3', 'nbias', 'pd',    'vss', 'vss', 0.42, 0.15,       why='pd high: mirror gate to vss')
sheet.nfet_01v8('M4', 'tail',  'nbias', 'vss', 'vss', 8,    0.5,  nf=4, why='W 8 L 0.5: 0.21 mA, 8 times M2')

sheet.section('differential amplifier')
sheet.nfet_01v8_lvt('M5', 'left',  'gatep', 'tail', 'vss', 4, 0.15,       why='W 4: full switching on 0.3 V at 2.7 GHz')
sheet.nfet_01v8_lvt('M6', 'right', 'gaten', 'tail', 'vss', 4, 0.15,       why='W 4: matched to M5')
sheet.pfet_01v8(    'M7', 'left',  'left',  'vdd',  'vdd', 4, 0.15, nf=2, why='W 4: mirror load, sized as the pair')
sheet.pfet_01v8(    'M8', 'right', 'left',  'vdd',  'vdd', 4, 0.15, nf=2, why='W 4: matched to M7')

sheet.section('power-down')
sheet.pfet_01v8('M9',  'right', 'pdb', 'vdd', 'vdd', 0.42, 0.15, why='pd high: amplifier output to vdd')
sheet.pfet_01v8('M14', 'left',  'pdb', 'vdd', 'vdd', 0.42, 0.15, why='pd high: mirror off, no path to vss')
sheet.nfet_01v8('M15', 'pdb',   'pd',  'vss', 'vss', 0.42, 0.15, why='minimum size, static')
sheet.pfet_01v8('M16', 'pdb',   'pd',  'vdd', 'vdd', 0.84, 0.15, why='minimum size, static')

sheet.section('output inverters')
sheet.nfet_01v8('M10', 'mid', 'right', 'vss', 'vss', 1, 0.15, why='W 1 and 2: light load on the amplifier')
sheet.pfet_01v8('M11', 'mid', 'right', 'vdd', 'vdd', 2, 0.15, why='W 1 and 2: light load on the amplifier')
sheet.nfet_01v8('M12', 'out', 'mid',   'vss', 'vss', 2, 0.15, why='W 2 and 4: drives the TSPC clock gate')
sheet.pfet_01v8('M13', 'out', 'mid',   'vdd', 'vdd', 4, 0.15, why='W 2 and 4: drives the TSPC clock gate')

sheet.section('wire-load estimates')
sheet.wire_load('C1', 'right', 'vss', '1f', why='wire-load estimate 1f')
sheet.wire_load('C2', 'out',   'vss', '3f', why='wire-load estimate 3f')

sheet.write()
