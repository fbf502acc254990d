#!/usr/bin/env python3
"""Output demodulator schematic"""

import sys
from pathlib import Path

from sheet import Sheet

OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'cells/xschem/demodulator.sch'

s = Sheet('scripts/schematics/demodulator.py')
s.title('Demodulator, four transmission gates')
for kind, net in [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'ina'), ('ipin', 'inb'), ('ipin', 'p1'),
                  ('ipin', 'p1b'), ('ipin', 'p2'), ('ipin', 'p2b'), ('opin', 'outp'), ('opin', 'outn')]:
    s.pin(kind, net)

# four transmission gates
for i, (source, out, on, off) in enumerate([('ina', 'outp', 'p1', 'p1b'), ('inb', 'outn', 'p1', 'p1b'),
                                            ('ina', 'outn', 'p2', 'p2b'), ('inb', 'outp', 'p2', 'p2b')]):
    x = 400 * i
    s.mos('nmos', f'MN{i + 1}', x, 0, source, on, out, 'vss', '2u', '0.3u', 1,
          f'{source} to {out} in {on}, L=0.3u for lower Vt')
    s.mos('pmos', f'MP{i + 1}', x, 200, source, off, out, 'vdd', '4u', '0.3u', 1, 'Ron under 10 kOhm at 0.55 V, slow')
s.write(OUTPUT)
