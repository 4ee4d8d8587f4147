#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rostank_ldo.py  device list of the core regulator
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / 'scripts'))
from schematic import Sheet  # noqa: E402

sheet = Sheet('rostank_ldo', '1.45 V regulator for the VCO core',
              [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vref'), ('ipin', 'ibias'),
               ('ipin', 'pd'), ('opin', 'vreg'), ('opin', 'tap'), ('ipin', 'feedback')])

sheet.section('bias')
sheet.nfet_01v8('MB0', 'ibias', 'ibias', 'vss', 'vss', 4, 1, why='W 4 L 1: sinks the 10 uA bias, mirror unit')
sheet.nfet_01v8('MTA', 'tail',  'ibias', 'vss', 'vss', 4, 1, why='W 4 L 1: tail unit, 10 uA')
sheet.nfet_01v8('MTB', 'tail',  'ibias', 'vss', 'vss', 4, 1, why='W 4 L 1: tail unit, 10 uA')
sheet.nfet_01v8('MN9', 'pbias', 'ibias', 'vss', 'vss', 4, 1, why='W 4 L 1: 10 uA into the pmos bias diode')
sheet.pfet_01v8('MP9', 'pbias', 'pbias', 'vdd', 'vdd', 8, 1, why='W 8 L 1: pmos bias diode, unit of M8')

sheet.section('input stage')
sheet.nfet_01v8_lvt('M1', 'n0', 'feedback', 'tail', 'vss', 10, 1,   why='W 10 L 1: lvt keeps the tail out of triode at 0.8 V, -40 C')
sheet.nfet_01v8_lvt('M2', 'n1', 'vref',     'tail', 'vss', 10, 1,   why='W 10 L 1: matched to M1')
sheet.pfet_01v8(    'M3', 'n0', 'n0',       'vdd',  'vdd', 4,  0.5, why='W 4 L 0.5: mirror load, short for a high mirror pole')
sheet.pfet_01v8(    'M4', 'n1', 'n0',       'vdd',  'vdd', 4,  0.5, why='W 4 L 0.5: matched to M3')

sheet.section('second stage')
for unit in 'AB':
    sheet.pfet_01v8('M5' + unit, 'p5', 'n1', 'vdd', 'vdd', 4, 0.5, why='W 4 L 0.5: unit of M3, same source-gate voltage as M4')
sheet.nfet_01v8('M6', 'x', 'x', 'vss', 'vss', 2, 0.5, why='W 2 L 0.5: 20 uA diode')
for unit in 'ABCDEF':
    sheet.nfet_01v8('M7' + unit, 'ng', 'x', 'vss', 'vss', 2, 0.5, why='W 2 L 0.5: unit of M6, pulls the pass gate down')
for unit in 'ABCDEFGHIJKL':
    sheet.pfet_01v8('M8' + unit, 'ng', 'pbias', 'vdd', 'vdd', 8, 1, why='W 8 L 1: 10 uA pull-up unit, 12 units slew the gate 1 V in 100 ns')

sheet.section('pass device, compensation and divider')
sheet.pfet_01v8('MPASS', 'vreg', 'ng', 'vdd', 'vdd', 800, 0.15, nf=80, why='W 800 nf 80: 8 mA with margin to dropout at ss, 1.71 V, -40 C')
sheet.cap_mim_m3_1('CM1',  'vreg', 'n1',  10, 10, mf=3, why='outer Miller capacitor, sets the 22 MHz crossover with M1')
sheet.cap_mim_m3_1('CM2',  'vreg', 'ng',  20, 20,       why='inner Miller capacitor around the pass device')
sheet.cap_mim_m3_1('COUT', 'vreg', 'vss', 30, 30, mf=3, why='decoupling; kept small, so that gm of the pass device over it stays far above crossover at 0.5 mA')
sheet.res_high_po('RTOP', 'vreg', 'tap', 'vss', 0.35, 72, why='L 72: divider top, 1.45 V to 0.8 V with RBOT')
sheet.res_high_po('RBOT', 'tap',  'vss', 'vss', 0.35, 88, why='L 88: about 10 uA through the divider')

sheet.section('power-down')
sheet.pfet_01v8('MIP', 'pdb',   'pd',  'vdd', 'vdd', 1,   0.15, why='W 1: pd inverter')
sheet.nfet_01v8('MIN', 'pdb',   'pd',  'vss', 'vss', 0.5, 0.15, why='W 0.5: pd inverter')
sheet.nfet_01v8('MSB', 'ibias', 'pd',  'vss', 'vss', 1,   0.15, why='W 1: shorts the bias diode, every mirror off')
sheet.pfet_01v8('MS5', 'x',     'pd',  'p5',  'vdd', 4,   0.15, why='W 4: opens M5 in power-down; wider loads x and costs gain margin')
sheet.nfet_01v8('MSN', 'n1',    'pd',  'vss', 'vss', 1,   0.15, why='W 1: parks n1 at vss, so CM1 starts near its working charge and M5 turns on at release')
sheet.pfet_01v8('MSP', 'pbias', 'pdb', 'vdd', 'vdd', 1,   0.15, why='W 1: holds the M8 units off')
sheet.pfet_01v8('MSG', 'ng',    'pdb', 'vdd', 'vdd', 4,   0.15, why='W 4: pulls the pass gate to vdd')
sheet.nfet_01v8('MSD', 'vreg',  'pd',  'vss', 'vss', 1,   0.5,  why='W 1 L 0.5: discharges vreg, about 0.3 mA at 1.45 V')
sheet.cap_mim_m3_1('CKB', 'pd', 'pbias', 12, 12, why='12 x 12: pd falling pulls pbias most of the way down, 10 uA alone takes 40 ns')

sheet.write()
