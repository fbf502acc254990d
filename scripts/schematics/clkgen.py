#!/usr/bin/env python3
"""Non-overlapping clock generator schematic"""

import sys
from pathlib import Path

from sheet import Sheet

OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'cells/xschem/clkgen.sch'

# Inverters in each feedback delay, an even number
DELAYS = 2

s = Sheet('scripts/schematics/clkgen.py')
for kind, net in [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'ck'), ('opin', 'p1'), ('opin', 'p1b'),
                  ('opin', 'p2'), ('opin', 'p2b')]:
    s.pin(kind, net)

# input squaring
s.cell('inv_1', 'X1', *s.place(), {'A': 'ck', 'Y': 'ckb'}, 'squares up the slow bench edge')
s.cell('inv_1', 'X2', *s.place(), {'A': 'ckb', 'Y': 'cki'}, 'true clock')

# cross-coupled gating
s.cell('nor2_1', 'X3', *s.place(), {'A': 'ckb', 'B': 'd2', 'Y': 'x1'}, 'p1 only after p2 is gone')
s.cell('nor2_1', 'X4', *s.place(), {'A': 'cki', 'B': 'd1', 'Y': 'x2'}, 'p2 only after p1 is gone')

# phase drivers
s.column()
s.cell('inv_2', 'X5', *s.place(), {'A': 'x1', 'Y': 'p1b'}, 'p1 complement')
s.cell('inv_2', 'X6', *s.place(), {'A': 'p1b', 'Y': 'p1'}, 'p1 driver')
s.cell('inv_2', 'X7', *s.place(), {'A': 'x2', 'Y': 'p2b'}, 'p2 complement')
s.cell('inv_2', 'X8', *s.place(), {'A': 'p2b', 'Y': 'p2'}, 'p2 driver')

# delay chains, interleaved
# Plain inverters set the gap, because kit delay cells cost the channel transient many time steps.
s.column()
for i in range(DELAYS):
    for phase in (1, 2):
        start = f'p{phase}' if i == 0 else f'e{phase}{i}'
        end = f'd{phase}' if i == DELAYS - 1 else f'e{phase}{i + 1}'
        s.cell('inv_1', f'XD{phase}{i}', *s.place(), {'A': start, 'Y': end}, 'sets the non-overlap gap')
s.write(OUTPUT)
