#!/usr/bin/env python3
"""StrongARM comparator schematic"""

import sys
from pathlib import Path

from sheet import Sheet

OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'cells/xschem/comparator.sch'

s = Sheet('scripts/schematics/comparator.py')
for kind, net in [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'), ('ipin', 'clk'), ('opin', 'out')]:
    s.pin(kind, net)

# Input pair size
WIN, LIN, NGIN = '16u', '1u', '4'
s.mos('nmos', 'MT', 0, 400, 'tail', 'clk', 'vss', 'vss', '4u', '0.13u', 2, 'tail switch, fast full discharge')
s.mos('nmos', 'M1', -200, 200, 'a1', 'inp', 'tail', 'vss', WIN, LIN, NGIN, 'input pair, large area for offset')
s.mos('nmos', 'M2', 200, 200, 'a2', 'inn', 'tail', 'vss', WIN, LIN, NGIN, 'input pair, large area for offset')
s.mos('nmos', 'M3', -200, 0, 'xn', 'xp', 'a1', 'vss', '8u', '1u', 2, 'latch NMOS, moderate area')
s.mos('nmos', 'M4', 200, 0, 'xp', 'xn', 'a2', 'vss', '8u', '1u', 2, 'latch NMOS, moderate area')
s.mos('pmos', 'M5', -200, -200, 'xn', 'xp', 'vdd', 'vdd', '8u', '1u', 2, 'latch PMOS, moderate area')
s.mos('pmos', 'M6', 200, -200, 'xp', 'xn', 'vdd', 'vdd', '8u', '1u', 2, 'latch PMOS, moderate area')
s.mos('pmos', 'MR1', -600, -200, 'xn', 'clk', 'vdd', 'vdd', '1u', '0.13u', 1, 'reset, minimum length')
s.mos('pmos', 'MR2', 600, -200, 'xp', 'clk', 'vdd', 'vdd', '1u', '0.13u', 1, 'reset, minimum length')
s.mos('pmos', 'MR3', -600, 0, 'a1', 'clk', 'vdd', 'vdd', '1u', '0.13u', 1, 'reset, minimum length')
s.mos('pmos', 'MR4', 600, 0, 'a2', 'clk', 'vdd', 'vdd', '1u', '0.13u', 1, 'reset, minimum length')
s.cell('inv_1', 'XIN', 900, -200, {'A': 'xn', 'Y': 'set'}, 'buffer, state-independent load on xn')
s.cell('inv_1', 'XIP', 900, 0, {'A': 'xp', 'Y': 'clear'}, 'buffer, state-independent load on xp')
s.cell('nor2_1', 'XS', 1200, -200, {'A': 'set', 'B': 'out', 'Y': 'outb'}, 'SR latch, set side')
s.cell('nor2_1', 'XR', 1200, 0, {'A': 'clear', 'B': 'outb', 'Y': 'out'}, 'SR latch, clear side')
s.write(OUTPUT)
