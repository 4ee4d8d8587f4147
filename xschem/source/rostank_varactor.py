#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rostank_varactor.py  device list of the tuning varactor
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / 'scripts'))
from schematic import Sheet, five_places, four_places  # noqa: E402

sheet = Sheet('rostank_varactor', 'inversion-mode MOS varactor pair',
              [('iopin', 'vreg'), ('iopin', 'vss'), ('iopin', 'tankp'),
               ('iopin', 'tankn'), ('ipin', 'vtune')],
              geometry=four_places, squares=five_places)

sheet.section('coupling and varactors')
sheet.cap_mim_m3_1('CVP', 'tankp', 'varp', 32, 32, why="32 x 32: 2.1 pF, keeps most of the varactor's C-V ratio")
sheet.cap_mim_m3_1('CVN', 'tankn', 'varn', 32, 32, why="32 x 32: 2.1 pF, keeps most of the varactor's C-V ratio")
sheet.nfet_01v8_lvt('MVP', 'vtune', 'varp', 'vtune', 'vss', 120, 0.5, nf=24, why='W 120 L 0.5: swing 1.5 to 1.8 bank steps')
sheet.nfet_01v8_lvt('MVN', 'vtune', 'varn', 'vtune', 'vss', 120, 0.5, nf=24, why='W 120 L 0.5: swing 1.5 to 1.8 bank steps')

sheet.section('gate bias')
sheet.res_high_po('RVP', 'vgate', 'varp',  'vss', 0.35, 2,    why='L 2: 3 kOhm, varp recovers within 40 ns of a vtune step')
sheet.res_high_po('RVN', 'vgate', 'varn',  'vss', 0.35, 2,    why='L 2: gate bias')
sheet.res_high_po('RGT', 'vreg',  'vgate', 'vss', 1.41, 6,    why='W 1.41 L 6: 1.7 kOhm, vgate 1.2 V at 150 uA')
sheet.res_high_po('RGB', 'vgate', 'vss',   'vss', 1.41, 33.6, why='W 1.41 L 33.6: 8 kOhm, Thevenin 1.4 kOhm, 8 ns settling')
sheet.cap_mim_m3_1('CG', 'vgate', 'vss', 10, 10, why='10 x 10: 0.2 pF, kept small for fast settling')

sheet.write()
