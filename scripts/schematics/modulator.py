#!/usr/bin/env python3
"""Input chopper schematic"""

import sys
from pathlib import Path

from sheet import Sheet

OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'cells/xschem/modulator.sch'

s = Sheet('scripts/schematics/modulator.py')
for kind, net in [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'ina'), ('ipin', 'inb'), ('ipin', 'p1'),
                  ('ipin', 'p1b'), ('ipin', 'p2'), ('ipin', 'p2b'), ('opin', 'outp'), ('opin', 'outn')]:
    s.pin(kind, net)

# four transmission gates
for i, (source, out, on, off) in enumerate([('ina', 'outp', 'p1', 'p1b'), ('inb', 'outn', 'p1', 'p1b'),
                                            ('ina', 'outn', 'p2', 'p2b'), ('inb', 'outp', 'p2', 'p2b')]):
    s.mos('nmos', f'MN{i + 1}', *s.place(), out, on, source, 'vss', '0.5u', '0.13u', note='minimum, low charge injection')
    s.mos('pmos', f'MP{i + 1}', *s.place(), out, off, source, 'vdd', '0.5u', '0.13u', note='minimum, matches the NMOS')
s.write(OUTPUT)
