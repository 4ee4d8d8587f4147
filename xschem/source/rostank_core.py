#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rostank_core.py  device list of the VCO core
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / 'scripts'))
from schematic import Sheet, five_places, four_places  # noqa: E402

sheet = Sheet('rostank_core', 'complementary cross-coupled VCO core',
              [('iopin', 'vreg'), ('iopin', 'vss'), ('ipin', 'ibias'),
               ('iopin', 'tankp'), ('iopin', 'tankn')],
              geometry=four_places, squares=five_places)

sheet.section('cross-coupled pairs')
sheet.pfet_01v8(    'MP1', 'tankp', 'tankn', 'vreg', 'vreg', 80, 0.15, nf=16, why='W 80: tank common mode near 0.5 V at 1.4 mA')
sheet.pfet_01v8(    'MP2', 'tankn', 'tankp', 'vreg', 'vreg', 80, 0.15, nf=16, why='W 80: tank common mode near 0.5 V at 1.4 mA')
sheet.nfet_01v8_lvt('MN1', 'tankp', 'gaten', 'vss',  'vss',  40, 0.15, nf=10, why='W 40: loop gain 2.2 at code 11, ss_cold')
sheet.nfet_01v8_lvt('MN2', 'tankn', 'gatep', 'vss',  'vss',  40, 0.15, nf=10, why='W 40: loop gain 2.2 at code 11, ss_cold')

sheet.section('nmos gate coupling and bias')
sheet.cap_mim_m3_1('CCN', 'tankn', 'gaten', 14, 14, why='14 x 14: 0.4 pF, passes about 90 % of the swing')
sheet.cap_mim_m3_1('CCP', 'tankp', 'gatep', 14, 14, why='14 x 14: 0.4 pF, passes about 90 % of the swing')
sheet.res_high_po('RBN', 'ibias', 'gaten', 'vss', 0.35, 40, why='L 40: 37 kOhm, under 1 % of the tank loss')
sheet.res_high_po('RBP', 'ibias', 'gatep', 'vss', 0.35, 40, why='L 40: 37 kOhm, under 1 % of the tank loss')

sheet.section('bias diode')
sheet.nfet_01v8_lvt('MR', 'ibias', 'ibias', 'vss', 'vss', 0.42, 0.15, why='W 0.42: 10 uA diode, pair device about 140 times it')
sheet.cap_mim_m3_1('CD', 'ibias', 'vss', 20, 20, why='20 x 20: 0.8 pF, holds the mirror gate quiet')

sheet.write()
