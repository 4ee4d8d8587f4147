#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rostank_cml_div2.py  device list of the CML divider
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / 'scripts'))
from schematic import Sheet, four_places  # noqa: E402

sheet = Sheet('rostank_cml_div2', 'AC-coupled CML divide-by-2',
              [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vreg'), ('ipin', 'ibias'),
               ('ipin', 'pd'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'outp'),
               ('opin', 'outn'), ('opin', 'outqp'), ('opin', 'outqn')],
              geometry=four_places, squares=four_places)
sheet.note('I (outp, outn) is the master latch, Q the slave')

sheet.section('input coupling and clock bias')
sheet.cap_mim_m3_1('C1', 'inp', 'ckp', 6, 6, why='6 x 6: 76 fF, tank sees 11 fF differential')
sheet.cap_mim_m3_1('C2', 'inn', 'ckn', 6, 6, why='6 x 6: matched to C1')
sheet.res_high_po('R1', 'vreg', 'vcm', 'vss', 0.35, 50, why='L 50: 51 k, clock bias 0.95 V from vreg')
sheet.res_high_po('R2', 'vcm',  'vss', 'vss', 0.35, 95, why='L 95: 96 k, about 10 uA from vreg')
sheet.res_high_po('R3', 'vcm',  'ckp', 'vss', 0.35, 10, why='L 10: 11 k, 37 times the gate reactance at 4.8 GHz')
sheet.res_high_po('R4', 'vcm',  'ckn', 'vss', 0.35, 10, why='L 10: matched to R3')

sheet.section('tail currents')
sheet.nfet_01v8('M1', 'ibias', 'ibias', 'vss', 'vss', 1,    0.5,        why='W 1 L 0.5: 20 uA reference diode')
sheet.nfet_01v8('M2', 'ibias', 'pd',    'vss', 'vss', 0.42, 0.15,       why='pd high: mirror gate to vss')
sheet.nfet_01v8('M3', 'tailm', 'ibias', 'vss', 'vss', 40,   0.5,  nf=8, why='W 40 L 0.5: 0.8 mA, 40 times M1')
sheet.nfet_01v8('M4', 'tails', 'ibias', 'vss', 'vss', 40,   0.5,  nf=8, why='W 40 L 0.5: 0.8 mA, 40 times M1')

sheet.section('loads')
sheet.res_high_po('R5', 'vdd', 'outp',  'vss', 1, 1, why='W 1 L 1: 0.7 k, 0.56 V swing at 0.8 mA')
sheet.res_high_po('R6', 'vdd', 'outn',  'vss', 1, 1, why='W 1 L 1: 0.7 k, 0.56 V swing at 0.8 mA')
sheet.res_high_po('R7', 'vdd', 'outqp', 'vss', 1, 1, why='W 1 L 1: 0.7 k, matched')
sheet.res_high_po('R8', 'vdd', 'outqn', 'vss', 1, 1, why='W 1 L 1: 0.7 k, matched')

sheet.section('master latch')
sheet.nfet_01v8_lvt('M5',  'mtrack', 'ckp',   'tailm',  'vss', 12, 0.15, nf=2, why='W 12: steers 0.8 mA at 0.25 V of tank swing')
sheet.nfet_01v8_lvt('M6',  'mhold',  'ckn',   'tailm',  'vss', 12, 0.15, nf=2, why='W 12: steers 0.8 mA at 0.25 V of tank swing')
sheet.nfet_01v8_lvt('M7',  'outn',   'outqn', 'mtrack', 'vss', 12, 0.15, nf=2, why='W 12: low Vgs keeps the clock pair saturated')
sheet.nfet_01v8_lvt('M8',  'outp',   'outqp', 'mtrack', 'vss', 12, 0.15, nf=2, why='W 12: low Vgs keeps the clock pair saturated')
sheet.nfet_01v8_lvt('M9',  'outn',   'outp',  'mhold',  'vss', 10, 0.15, nf=2, why='W 10: loop gain above 1 at weak clock')
sheet.nfet_01v8_lvt('M10', 'outp',   'outn',  'mhold',  'vss', 10, 0.15, nf=2, why='W 10: loop gain above 1 at weak clock')

sheet.section('slave latch')
sheet.nfet_01v8_lvt('M11', 'strack', 'ckn',   'tails',  'vss', 12, 0.15, nf=2, why='W 12: matched to the master pair')
sheet.nfet_01v8_lvt('M12', 'shold',  'ckp',   'tails',  'vss', 12, 0.15, nf=2, why='W 12: matched to the master pair')
sheet.nfet_01v8_lvt('M13', 'outqn',  'outp',  'strack', 'vss', 12, 0.15, nf=2, why='W 12: matched to the master pair')
sheet.nfet_01v8_lvt('M14', 'outqp',  'outn',  'strack', 'vss', 12, 0.15, nf=2, why='W 12: matched to the master pair')
sheet.nfet_01v8_lvt('M15', 'outqn',  'outqp', 'shold',  'vss', 10, 0.15, nf=2, why='W 10: matched to the master pair')
sheet.nfet_01v8_lvt('M16', 'outqp',  'outqn', 'shold',  'vss', 10, 0.15, nf=2, why='W 10: matched to the master pair')

sheet.section('wire-load estimates')
sheet.wire_load('C3', 'ckp',   'vss', '2f', why='wire-load estimate 2f')
sheet.wire_load('C4', 'ckn',   'vss', '2f', why='wire-load estimate 2f')
sheet.wire_load('C5', 'outp',  'vss', '4f', why='wire-load estimate 4f')
sheet.wire_load('C6', 'outn',  'vss', '4f', why='wire-load estimate 4f')
sheet.wire_load('C7', 'outqp', 'vss', '4f', why='wire-load estimate 4f')
sheet.wire_load('C8', 'outqn', 'vss', '4f', why='wire-load estimate 4f')

sheet.write()
