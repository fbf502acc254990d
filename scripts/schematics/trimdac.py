#!/usr/bin/env python3
"""Trim DAC schematic"""

import sys
from pathlib import Path

from sheet import Sheet

OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'cells/xschem/trimdac.sch'


def length(ohms):
    return f'{(ohms - 140.2) / 507.81:.2f}u'


# Resistor values in ohms, rppd at 0.5 um width
R_BOTTOM = 68000
R_TOP = 118500
R_RETURN = 41710
R_SERIES_UNIT = 25932
R_DIVIDER_UNIT = 200e3

s = Sheet('scripts/schematics/trimdac.py')
pins = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vref')]
pins += [('ipin', f'c{k}') for k in range(7)]
pins += [('ipin', 'half'), ('opin', 'trim'), ('iopin', 'vdr')]
for kind, net in pins:
    s.pin(kind, net)

# code buffers and complements
for k in range(7):
    s.cell('buf_1', f'XB{k}', -1600, 200 * k, {'A': f'c{k}', 'X': f'b{k}'}, 'kit buffer, true select')
    s.cell('inv_1', f'XN{k}', -1400, 200 * k, {'A': f'c{k}', 'Y': f'n{k}'}, 'kit inverter, complement')
s.cell('buf_1', 'XBH', -1600, 1400, {'A': 'half', 'X': 'hb'}, 'kit buffer, half select')
s.cell('inv_1', 'XNH', -1400, 1400, {'A': 'half', 'Y': 'hn'}, 'kit inverter, complement')

# string from vss to vref
s.res('RBOT', 0, -200, 't0', 'vss', '0.5e-6', length(R_BOTTOM).replace('u', 'e-6'), 'sets zero tap near 0.2 V')
y = 0
for i in range(127):
    if i == 64:
        for j, (p, m) in enumerate([('tm', 't64'), ('tm', 't64'), ('t65', 'tm'), ('t65', 'tm')]):
            s.res(f'RS64{"abcd"[j]}', -200 * j, y, p, m, '2e-6', '3.6e-6', 'unit, pairs give the half tap')
    else:
        s.res(f'RS{i}', 0, y, f't{i + 1}', f't{i}', '2e-6', '3.6e-6', 'unit, 500 Ohm, 1 mV step')
    y += 100
s.res('RTOP', 0, y, 'vref', 't127', '0.5e-6', length(R_TOP).replace('u', 'e-6'), 'sets 2 uA string current')

# switch tree, c0 at the taps
nodes = [f't{i}' for i in range(128)]
for level in range(7):
    merged = []
    for j in range(len(nodes) // 2):
        out = 'sel' if level == 6 else f'm{level}_{j}'
        x = 600 + 300 * level
        ybase = 200 * j * (2 ** level)
        s.mos('nmos', f'MS{level}_{2 * j}', x, ybase, nodes[2 * j], f'n{level}', out, 'vss', '1u', '0.13u', 1,
              'switch, low Ron vs 2 MOhm')
        s.mos('nmos', f'MS{level}_{2 * j + 1}', x, ybase + 100, nodes[2 * j + 1], f'b{level}', out, 'vss', '1u',
              '0.13u', 1, 'switch, low Ron vs 2 MOhm')
        merged.append(out)
    nodes = merged

# zero tap select
s.mos('nmos', 'MH0', 3000, -400, 't64', 'hn', 'vdr', 'vss', '1u', '0.13u', 1, 'zero tap, half low')
s.mos('nmos', 'MH1', 3000, -200, 'tm', 'hb', 'vdr', 'vss', '1u', '0.13u', 1, 'half tap, half high')

# attenuator
chain = ['sel'] + [f'a{k}' for k in range(1, 10)] + ['x']
for k in range(10):
    s.res(f'RA{k}', 3400, 100 * k, chain[k], chain[k + 1], '0.5e-6', length(R_DIVIDER_UNIT).replace('u', 'e-6'),
          'divider top, 2 MOhm in ten')
s.res('RB', 3800, 0, 'x', 'vdr', '0.5e-6', length(R_RETURN).replace('u', 'e-6'), 'divider return, 1/50')
chain = ['x'] + [f's{k}' for k in range(1, 10)] + ['trim']
for k in range(10):
    s.res(f'RR{k}', 4200, 100 * k, chain[k], chain[k + 1], '0.5e-6', length(R_SERIES_UNIT).replace('u', 'e-6'),
          'series, sets 300 kOhm source')
s.cap('CT', 4600, 0, 'trim', 'vss', '25.8e-6', '25.8e-6', '1 pF, detector capacitance')
s.write(OUTPUT)
