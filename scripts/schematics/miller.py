"""Two-stage Miller op-amp schematic"""

import sys
from pathlib import Path

from sheet import Sheet

PINS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'out'), ('ipin', 'ib')]


def write_opamp(cell, title, sizes, rz, cc):
    """Write one op-amp; sizes maps each device to (w, l, ng, note), rz and cc to (w, l, note)."""
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / f'cells/xschem/{cell}.sch'
    s = Sheet(f'scripts/schematics/{cell}.py')
    s.title(title)
    for kind, net in PINS:
        s.pin(kind, net)

    # mirror load and second stage
    s.mos('pmos', 'M3', 0, 0, 'o1', 'd2', 'vdd', 'vdd', *sizes['M3'])
    s.mos('pmos', 'M4', 400, 0, 'd2', 'd2', 'vdd', 'vdd', *sizes['M4'])
    s.mos('pmos', 'M6', 800, 0, 'out', 'o1', 'vdd', 'vdd', *sizes['M6'])
    s.res('RZ', 1200, 0, 'o1', 'z', '0.5e-6', *rz)

    # input pair and compensation
    s.mos('nmos', 'M1', 0, 200, 'o1', 'inp', 'tail', 'vss', *sizes['M1'])
    s.mos('nmos', 'M2', 400, 200, 'd2', 'inn', 'tail', 'vss', *sizes['M2'])
    s.cap('CC', 1200, 200, 'z', 'out', *cc)

    # bias mirrors
    s.mos('nmos', 'MB', 0, 400, 'ib', 'ib', 'vss', 'vss', *sizes['MB'])
    s.mos('nmos', 'MT', 400, 400, 'tail', 'ib', 'vss', 'vss', *sizes['MT'])
    s.mos('nmos', 'M7', 800, 400, 'out', 'ib', 'vss', 'vss', *sizes['M7'])
    s.write(output)
