#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rostank_bias.py  device list of the bias distribution
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / 'scripts'))
from schematic import Sheet  # noqa: E402

sheet = Sheet('rostank_bias', 'bias distribution from the IP current',
              [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'ibias'), ('ipin', 'pd'),
               ('opin', 'ibias_ldo'), ('opin', 'ibias_core'), ('opin', 'ibias_cml')])

sheet.section('input diode and nmos mirror')
sheet.nfet_01v8('MN0A', 'ibias', 'ibias', 'vss', 'vss', 2,  4, why='W 2 L 4: input diode unit, 10 uA')
sheet.nfet_01v8('MN0B', 'ibias', 'ibias', 'vss', 'vss', 2,  4, why='W 2 L 4: input diode unit, 10 uA')
sheet.nfet_01v8('MN1A', 'm1',    'ibias', 'vss', 'vss', 2,  4, why='W 2 L 4: feeds the pmos reference')
sheet.nfet_01v8('MN1B', 'm1',    'ibias', 'vss', 'vss', 2,  4, why='W 2 L 4: feeds the pmos reference')
sheet.nfet_01v8('MN1C', 'pb',    'ibias', 'm1',  'vss', 80, 1, why='W 80 L 1: wide cascode, holds MN1 drains still as vdd moves')
sheet.nfet_01v8('MN2',  'm2',    'ibias', 'vss', 'vss', 2,  4, why='W 2 L 4: feeds the cascode bias')
sheet.nfet_01v8('MN2C', 'vcas',  'ibias', 'm2',  'vss', 40, 1, why='W 40 L 1: wide cascode')

sheet.section('cascode bias and pmos reference')
sheet.pfet_01v8('MPV', 'vcas', 'vcas', 'vdd', 'vdd', 4, 2, why='W 4 L 2: quarter-strength diode, 10 uA')
for unit in 'AB':
    sheet.pfet_01v8('MP0' + unit, 'a0', 'pb',   'vdd', 'vdd', 40, 1,   why='W 40 L 1: mirror unit, 10 uA')
    sheet.pfet_01v8('MC0' + unit, 'pb', 'vcas', 'a0',  'vdd', 20, 0.5, why='W 20 L 0.5: cascode unit')

sheet.section('outputs, one unit to the regulator and core, two to the divider')
sheet.pfet_01v8('MPLDOA',  'a1',         'pb',   'vdd', 'vdd', 40, 1,   why='W 40 L 1: mirror unit, 10 uA')
sheet.pfet_01v8('MCLDOA',  'ibias_ldo',  'vcas', 'a1',  'vdd', 20, 0.5, why='W 20 L 0.5: cascode, keeps the current flat with vdd')
sheet.pfet_01v8('MPCOREA', 'a2',         'pb',   'vdd', 'vdd', 40, 1,   why='W 40 L 1: mirror unit, 10 uA')
sheet.pfet_01v8('MCCOREA', 'ibias_core', 'vcas', 'a2',  'vdd', 20, 0.5, why='W 20 L 0.5: cascode, keeps the current flat with vdd')
for unit in 'AB':
    sheet.pfet_01v8('MPCML' + unit, 'a3',        'pb',   'vdd', 'vdd', 40, 1,   why='W 40 L 1: mirror unit, 10 uA')
    sheet.pfet_01v8('MCCML' + unit, 'ibias_cml', 'vcas', 'a3',  'vdd', 20, 0.5, why='W 20 L 0.5: cascode, keeps the current flat with vdd')

sheet.section('power-down')
sheet.pfet_01v8('MIP', 'pdb',   'pd',  'vdd', 'vdd', 4,   0.15, why='W 4: pd inverter, drives the kick capacitors')
sheet.nfet_01v8('MIN', 'pdb',   'pd',  'vss', 'vss', 0.5, 0.15, why='W 0.5: pd inverter')
sheet.nfet_01v8('MSI', 'ibias', 'pd',  'vss', 'vss', 1,   0.15, why='W 1: takes the input current off the mirrors')
sheet.pfet_01v8('MSP', 'pb',    'pdb', 'vdd', 'vdd', 1,   0.15, why='W 1: turns the mirror units off')
sheet.pfet_01v8('MSC', 'vcas',  'pdb', 'vdd', 'vdd', 1,   0.15, why='W 1: turns the cascodes off')

sheet.section('start-up kicks from the power-down edges')
sheet.pfet_01v8('MIP2', 'pdd', 'pdb', 'vdd', 'vdd', 4, 0.15, why='W 4: second pd inverter, falls after MSP and MSC open and drives CKP and CKV')
sheet.nfet_01v8('MIN2', 'pdd', 'pdb', 'vss', 'vss', 2, 0.15, why='W 2: second pd inverter')
sheet.cap_mim_m3_1('CKI', 'pdb', 'ibias',      16, 16, why='16 x 16: pdb rising lifts ibias near 0.8 V, 20 uA alone takes 25 ns')
sheet.cap_mim_m3_1('CKP', 'pdd', 'pb',         24, 24, why='24 x 24: pdd falling pulls pb most of the way to its level, 20 uA alone takes 50 ns')
sheet.cap_mim_m3_1('CKV', 'pdd', 'vcas',       18, 18, why='18 x 18: pdd falling pulls vcas most of the way to its level')
sheet.cap_mim_m3_1('CKC', 'pdb', 'ibias_core', 14, 14, why='14 x 14: pdb rising lifts the core bias, whose 0.8 pF decoupling takes 60 ns on 10 uA')

sheet.write()
