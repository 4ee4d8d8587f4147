#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rostank_bank.py  device list of the switched capacitor bank
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / 'scripts'))
from schematic import Sheet, five_places, four_places  # noqa: E402

sheet = Sheet('rostank_bank', 'binary-weighted switched MIM bank',
              [('iopin', 'vreg'), ('iopin', 'vss'), ('iopin', 'tankp'), ('iopin', 'tankn'),
               ('ipin', 'code3'), ('ipin', 'code2'), ('ipin', 'code1'), ('ipin', 'code0')],
              geometry=four_places, squares=five_places)

sheet.section('off-node bias')
sheet.res_high_po('RTOP', 'vreg', 'vmid', 'vss', 1.41, 16.9, why='W 1.41 L 16.9: 4.2 kOhm, vmid 0.7 V at 180 uA, lowers the off-node peak')
sheet.res_high_po('RBOT', 'vmid', 'vss',  'vss', 1.41, 15.7, why='W 1.41 L 15.7: 3.9 kOhm, Thevenin 2 kOhm')
sheet.cap_mim_m3_1('CMID', 'vmid', 'vss', 10, 10, why='10 x 10: 0.2 pF, small so vmid recovers after a code step')

# Bit b has 2**b units; its gate driver and bias switches scale with b + 1.
for bit in range(4):
    code, codeb, gate, bias = 'code%d' % bit, 'codeb%d' % bit, 'gate%d' % bit, 'bias%d' % bit
    units = '1 unit' if bit == 0 else '%d units' % 2 ** bit
    scale = bit + 1

    sheet.section('bit %d: %s' % (bit, units))
    sheet.nfet_01v8(    'MDN%dA' % bit, codeb,  code,  'vss',  'vss',  1,         0.15, why='W 1: static driver')
    sheet.pfet_01v8(    'MDP%dA' % bit, codeb,  code,  'vreg', 'vreg', 2,         0.15, why='W 2: static driver')
    sheet.nfet_01v8(    'MDN%dB' % bit, gate,   codeb, 'vss',  'vss',  1 * scale, 0.15, why='W %d: gate line of %s' % (1 * scale, units))
    sheet.pfet_01v8(    'MDP%dB' % bit, gate,   codeb, 'vreg', 'vreg', 2 * scale, 0.15, why='W %d: gate line of %s' % (2 * scale, units))
    sheet.nfet_01v8_lvt('MBH%d' % bit,  'vmid', codeb, bias,   'vss',  2 * scale, 0.15, why='W %d: off nodes to vmid' % (2 * scale))
    sheet.pfet_01v8(    'MBP%d' % bit,  bias,   gate,  'vmid', 'vreg', 4 * scale, 0.15, why='W %d: passes vmid with full gate drive' % (4 * scale))
    sheet.nfet_01v8_lvt('MBL%d' % bit,  bias,   gate,  'vss',  'vss',  2 * scale, 0.15, why='W %d: on nodes to vss, full gate drive' % (2 * scale))

    for unit in range(2 ** bit):
        tag = '%d%d' % (bit, unit)
        node_p, node_n = 'sp%d_%d' % (bit, unit), 'sn%d_%d' % (bit, unit)
        sheet.cap_mim_m3_1('CP' + tag, 'tankp', node_p, 8.8, 8.8, why='8.8 x 8.8: 72 fF tank step per unit')
        sheet.cap_mim_m3_1('CN' + tag, 'tankn', node_n, 8.8, 8.8, why='8.8 x 8.8: unit step')
        sheet.nfet_01v8_lvt('MS' + tag, node_p, gate, node_n, 'vss', 36, 0.15, nf=4, why='W 36: on Q 22 at 3.2 GHz, off 8.4 fF')
        sheet.res_high_po('RP' + tag, bias, node_p, 'vss', 0.35, 40, why='L 40: 41 kOhm, 9 ns settling, keeps the code-0 Q')
        sheet.res_high_po('RN' + tag, bias, node_n, 'vss', 0.35, 40, why='L 40: bias')

sheet.write()
