#!/usr/bin/env python3
"""Bandpass op-amp schematic"""

import sys
from pathlib import Path

from sheet import Sheet

OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'cells/xschem/opamp_bp.sch'

s = Sheet('scripts/schematics/opamp_bp.py')
s.title('Two-stage Miller op-amp, bandpass')
for kind, net in [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'out'), ('ipin', 'ib')]:
    s.pin(kind, net)

# mirror load and second stage
s.mos('pmos', 'M3', 0, 0, 'o1', 'd2', 'vdd', 'vdd', '1.2u', '0.3u', 1, 'mirror load, 5 uA')
s.mos('pmos', 'M4', 400, 0, 'd2', 'd2', 'vdd', 'vdd', '1.2u', '0.3u', 1, 'mirror diode, same as M3')
s.mos('pmos', 'M6', 800, 0, 'out', 'o1', 'vdd', 'vdd', '40u', '0.3u', 4, 'gm2 0.64 mS at 35 uA, output pole')
s.res('RZ', 1200, 0, 'o1', 'z', '0.5e-6', '14e-6', '7 kOhm, LHP zero for 2.5 pF load')

# input pair and compensation
s.mos('nmos', 'M1', 0, 200, 'o1', 'inp', 'tail', 'vss', '10u', '0.5u', 2, 'input pair, weak inversion for gm')
s.mos('nmos', 'M2', 400, 200, 'd2', 'inn', 'tail', 'vss', '10u', '0.5u', 2, 'matched to M1')
s.cap('CC', 1200, 200, 'z', 'out', '15e-6', '15e-6', '0.34 pF Miller, GBW about 35 MHz')

# bias mirrors
s.mos('nmos', 'MB', 0, 400, 'ib', 'ib', 'vss', 'vss', '2u', '2u', 1, '5 uA diode, long L for the mirrors')
s.mos('nmos', 'MT', 400, 400, 'tail', 'ib', 'vss', 'vss', '4u', '2u', 2, 'tail 10 uA, two diode units')
s.mos('nmos', 'M7', 800, 400, 'out', 'ib', 'vss', 'vss', '14u', '2u', 7, 'sink 35 uA, seven diode units')
s.write(OUTPUT)
