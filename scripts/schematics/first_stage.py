#!/usr/bin/env python3
"""Folded-cascode first stage schematic"""

import sys
from pathlib import Path

from sheet import Sheet

OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'cells/xschem/first_stage.sch'

# Input pair size
WIN, LIN, NGIN = '140u', '0.4u', 7

# Load string, rppd
LOAD_UNITS, LOAD_W, LOAD_L = 18, '0.5e-6', '110e-6'

s = Sheet('scripts/schematics/first_stage.py')
for kind, net in [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'outp'),
                  ('opin', 'outn'), ('ipin', 'ib'), ('opin', 'cmo'), ('ipin', 'cmi')]:
    s.pin(kind, net)

# bias reference, 5 uA unit
s.mos('nmos', 'MB0', *s.place(), 'ib', 'ib', 'rb0', 'vss', '20u', '4u', note='unit sink, long for matching')
s.res('RB0', *s.place(), 'rb0', 'vss', '0.5e-6', '58e-6', '30k, 0.15 V degeneration')

# pref, vref and casn branches
s.mos('nmos', 'MB1', *s.place(), 'pref', 'ib', 'rb1', 'vss', '10u', '4u', note='half unit, 2.5 uA')
s.res('RB1', *s.place(), 'rb1', 'vss', '0.5e-6', '116e-6', '60k, same drop as RB0')
s.mos('pmos', 'MP0', *s.place(), 'pref', 'pref', 'rp0', 'rp0', '10u', '2u', note='pmos diode, half unit')
s.res('RP0', *s.place(), 'vdd', 'rp0', '0.5e-6', '154e-6', '80k, 0.2 V drop')
s.mos('nmos', 'MB2', *s.place(), 'vref', 'ib', 'rb2', 'vss', '10u', '4u', note='vref sink, 2.5 uA')
s.res('RB2', *s.place(), 'rb2', 'vss', '0.5e-6', '116e-6', '60k, same drop as RB0')
s.res('RREF', *s.place(), 'vdd', 'vref', '0.5e-6', '345e-6', 'CM reference below vdd')
s.mos('pmos', 'MP1', *s.place(), 'casn', 'pref', 'rp1', 'rp1', '10u', '2u', note='casn source, 2.5 uA')
s.res('RP1', *s.place(), 'vdd', 'rp1', '0.5e-6', '154e-6', '80k, matches RP0')
s.mos('nmos', 'MC0', *s.place(), 'casn', 'casn', 'nt', 'vss', '10u', '2u', note='cascode replica diode')
s.mos('nmos', 'MD0', *s.place(), 'nt', 'nt', 'vss', 'vss', '2u', '4u', note='narrow diode sets folding node')

# input pair and tails
s.column()
s.mos('pmos', 'M1', *s.place(), 'fp', 'inp', 'sp', 'sp', WIN, LIN, NGIN, 'wide for gm/Id, bulk at source')
s.mos('pmos', 'M2', *s.place(), 'fn', 'inn', 'sn', 'sn', WIN, LIN, NGIN, 'matched to M1')
s.res('RS', *s.place(), 'sp', 'sn', '1.0e-6', '42.4e-6', 'degeneration, sets gain')
s.units('pmos', 'MT1', 12, 'sp', 'pref', 'rt1', 'rt1', '10u', '2u', 'tail 30 uA, 12 units')
s.res('RT1', *s.place(), 'vdd', 'rt1', '6e-6', '154e-6', '6.7k, 12x wider')
s.units('pmos', 'MT2', 12, 'sn', 'pref', 'rt2', 'rt2', '10u', '2u', 'tail 30 uA, 12 units')
s.res('RT2', *s.place(), 'vdd', 'rt2', '6e-6', '154e-6', '6.7k, 12x wider')

# folding sinks and cascodes
s.column()
s.units('nmos', 'MS1', 8, 'fp', 'ib', 'rs1', 'vss', '20u', '4u', 'sink 40 uA, 8 units')
s.res('RS1', *s.place(), 'rs1', 'vss', '4e-6', '58e-6', '3.8k, 8x wider')
s.units('nmos', 'MS2', 8, 'fn', 'ib', 'rs2', 'vss', '20u', '4u', 'sink 40 uA, 8 units')
s.res('RS2', *s.place(), 'rs2', 'vss', '4e-6', '58e-6', '3.8k, 8x wider')
s.units('nmos', 'MK1', 4, 'on', 'casn', 'fp', 'vss', '10u', '2u', 'cascode, 4 replica units')
s.units('nmos', 'MK2', 4, 'op', 'casn', 'fn', 'vss', '10u', '2u', 'cascode, 4 replica units')

# top sources under CMFB control
s.column()
s.units('pmos', 'MU1', 4, 'on', 'cmi', 'ru1', 'ru1', '10u', '2u', 'top 10 uA, 4 units')
s.res('RU1', *s.place(), 'vdd', 'ru1', '1e-6', '40e-6', 'small drop for headroom')
s.units('pmos', 'MU2', 4, 'op', 'cmi', 'ru2', 'ru2', '10u', '2u', 'top 10 uA, 4 units')
s.res('RU2', *s.place(), 'vdd', 'ru2', '1e-6', '40e-6', 'small drop for headroom')

# load and CM sense
s.column()
s.chain('RLP', 'op', 'mid', LOAD_UNITS, LOAD_W, LOAD_L, 'load half, sets gain', 'lp')
s.chain('RLN', 'on', 'mid', LOAD_UNITS, LOAD_W, LOAD_L, 'load half, sets gain', 'ln')
s.cap('CFP', *s.place(), 'op', 'mid', '8e-6', '8e-6', 'bypass, speeds CM sense')
s.cap('CFN', *s.place(), 'on', 'mid', '8e-6', '8e-6', 'bypass, speeds CM sense')

# CMFB amplifier
s.column()
s.mos('nmos', 'MF1', *s.place(), 'vdd', 'mid', 'ct', 'vss', '4u', '4u', note='CM sense input')
s.mos('nmos', 'MF2', *s.place(), 'cmo', 'vref', 'ct', 'vss', '4u', '4u', note='reference input')
s.mos('nmos', 'MF0', *s.place(), 'ct', 'nt', 'vss', 'vss', '2u', '4u', note='tail 12 uA, 5 units of MD0, no drop', m=5)
s.mos('pmos', 'MU0', *s.place(), 'cmo', 'cmo', 'ru0', 'ru0', '10u', '2u', note='diode, half of MU1', m=2)
s.res('RU0', *s.place(), 'vdd', 'ru0', '0.5e-6', '40e-6', '2x RU1')

# output followers
s.column()
s.mos('nmos', 'MO1', *s.place(), 'vdd', 'op', 'outp', 'vss', '20u', '1u', note='follower, long for low Vt')
s.mos('nmos', 'MO2', *s.place(), 'vdd', 'on', 'outn', 'vss', '20u', '1u', note='follower, long for low Vt')
s.mos('nmos', 'MO3', *s.place(), 'outp', 'nt', 'vss', 'vss', '2u', '4u', note='sink 10 uA, no drop for swing', m=4)
s.mos('nmos', 'MO4', *s.place(), 'outn', 'nt', 'vss', 'vss', '2u', '4u', note='sink 10 uA, no drop for swing', m=4)
s.write(OUTPUT)
