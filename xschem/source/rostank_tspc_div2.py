#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rostank_tspc_div2.py  device list of the TSPC divider
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / 'scripts'))
from schematic import Sheet, four_places  # noqa: E402

sheet = Sheet('rostank_tspc_div2', 'TSPC divide-by-2 with output driver',
              [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'pd'), ('ipin', 'clk'),
               ('opin', 'out')],
              geometry=four_places, squares=four_places)
sheet.note('The internal clock is clk NOR pd, so power-down parks it low')
sheet.note('and every stage then has a driven output.')

sheet.section('clock gate')
sheet.pfet_01v8('M1',  'gate',  'pd',  'vdd',  'vdd', 4,    0.15, why='W 4: two in series, rise matches M3')
sheet.pfet_01v8('M2',  'clock', 'clk', 'gate', 'vdd', 4,    0.15, why='clock NOR pd, W 1 and 4')
sheet.nfet_01v8('M3',  'clock', 'clk', 'vss',  'vss', 1,    0.15, why='clock NOR pd, W 1 and 4')
sheet.nfet_01v8('M4',  'clock', 'pd',  'vss',  'vss', 1,    0.15, why='pd high: internal clock low')
sheet.nfet_01v8('M19', 'gate',  'pd',  'vss',  'vss', 0.42, 0.15, why='pd high: series node to vss')

sheet.section('first stage, transparent while the clock is low')
sheet.pfet_01v8('M5', 'first',  'state', 'vdd',   'vdd', 2, 0.15, why='W 1 and 2: minimum load on the state node')
sheet.pfet_01v8('M6', 'sample', 'clock', 'first', 'vdd', 2, 0.15, why='W 1 and 2: minimum load on the state node')
sheet.nfet_01v8('M7', 'sample', 'state', 'vss',   'vss', 1, 0.15, why='W 1 and 2: minimum load on the state node')

sheet.section('second stage, precharged while the clock is low')
sheet.pfet_01v8('M8',  'eval',   'clock',  'vdd',    'vdd', 2, 0.15, why='W 2: precharge within half a 2.7 GHz cycle')
sheet.nfet_01v8('M9',  'eval',   'sample', 'second', 'vss', 1, 0.15, why='W 1: evaluate within half a cycle')
sheet.nfet_01v8('M10', 'second', 'clock',  'vss',    'vss', 1, 0.15, why='W 1: evaluate within half a cycle')

sheet.section('third stage, its output fed back as data')
sheet.pfet_01v8('M11', 'state', 'eval',  'vdd',   'vdd', 2,    0.15, why='W 1 and 2: drives the state node')
sheet.nfet_01v8('M12', 'state', 'clock', 'third', 'vss', 1,    0.15, why='W 1 and 2: drives the state node')
sheet.nfet_01v8('M13', 'third', 'eval',  'vss',   'vss', 1,    0.15, why='W 1 and 2: drives the state node')
sheet.nfet_01v8('M14', 'state', 'pd',    'vss',   'vss', 0.42, 0.15, why='pd high: state node to vss')

sheet.section('output driver')
sheet.nfet_01v8('M15', 'buffer', 'state',  'vss', 'vss', 1, 0.15, why='W 1 and 2: light load on the state node')
sheet.pfet_01v8('M16', 'buffer', 'state',  'vdd', 'vdd', 2, 0.15, why='W 1 and 2: light load on the state node')
sheet.nfet_01v8('M17', 'out',    'buffer', 'vss', 'vss', 3, 0.15, why='W 3 and 6: 50 fF in under 60 ps')
sheet.pfet_01v8('M18', 'out',    'buffer', 'vdd', 'vdd', 6, 0.15, why='W 3 and 6: 50 fF in under 60 ps')

sheet.section('wire-load estimates')
sheet.wire_load('C1', 'clock', 'vss', '2f', why='wire-load estimate 2f')
sheet.wire_load('C2', 'state', 'vss', '1f', why='wire-load estimate 1f')
sheet.wire_load('C3', 'out',   'vss', '3f', why='wire-load estimate 3f')

sheet.write()
