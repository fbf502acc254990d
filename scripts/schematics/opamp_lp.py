#!/usr/bin/env python3
"""Low-pass op-amp schematic"""

import sys
from pathlib import Path

from sheet import Sheet

OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'cells/xschem/opamp_lp.sch'

s = Sheet('scripts/schematics/opamp_lp.py')
s.title('Two-stage Miller op-amp, low-pass')
for kind, net in [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'out'), ('ipin', 'ib')]:
    s.pin(kind, net)

# mirror load and second stage
s.mos('pmos', 'M3', 0, 0, 'o1', 'd2', 'vdd', 'vdd', '1u', '1u', 1, 'mirror load, 1 uA')
s.mos('pmos', 'M4', 400, 0, 'd2', 'd2', 'vdd', 'vdd', '1u', '1u', 1, 'mirror diode, same as M3')
s.mos('pmos', 'M6', 800, 0, 'out', 'o1', 'vdd', 'vdd', '4u', '0.5u', 1, 'second stage, 4 uA')
s.res('RZ', 1200, 0, 'o1', 'z', '0.5e-6', '40e-6', '20 kOhm, cancels the RHP zero')

# input pair and compensation
s.mos('nmos', 'M1', 0, 200, 'o1', 'inp', 'tail', 'vss', '4u', '1u', 1, 'input pair at 1 uA')
s.mos('nmos', 'M2', 400, 200, 'd2', 'inn', 'tail', 'vss', '4u', '1u', 1, 'matched to M1')
s.cap('CC', 1200, 200, 'z', 'out', '26e-6', '26e-6', '1 pF Miller, GBW about 4 MHz')

# bias mirrors
s.mos('nmos', 'MB', 0, 400, 'ib', 'ib', 'vss', 'vss', '1u', '4u', 1, '2 uA diode, long L for the mirrors')
s.mos('nmos', 'MT', 400, 400, 'tail', 'ib', 'vss', 'vss', '1u', '4u', 1, 'tail 2 uA, one diode unit')
s.mos('nmos', 'M7', 800, 400, 'out', 'ib', 'vss', 'vss', '2u', '4u', 2, 'sink 4 uA, two diode units')
s.write(OUTPUT)
