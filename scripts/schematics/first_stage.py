#!/usr/bin/env python3
"""Folded-cascode first stage schematic"""

import sys
from pathlib import Path

from sheet import Sheet

OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / 'cells/xschem/first_stage.sch'

# Input pair and degeneration
WIN, LIN, NGIN = '200u', '0.5u', 10
RS_W, RS_L = '4e-6', '60e-6'

# Mirror units of 2.5 uA: tail and top PMOS, sink NMOS
TAIL_UNITS, SINK_UNITS, TOP_UNITS = 34, 19, 2

# Load string, rppd
LOAD_UNITS, LOAD_W, LOAD_L = 6, '0.5e-6', '176e-6'

s = Sheet('scripts/schematics/first_stage.py')
for kind, net in [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'outp'),
                  ('opin', 'outn'), ('ipin', 'ib'), ('opin', 'cmo'), ('ipin', 'cmi')]:
    s.pin(kind, net)

# bias reference, 5 uA unit
s.mos('nmos', 'MB0', *s.place(), 'ib', 'ib', 'rb0', 'vss', '20u', '4u', note='input diode, long for matching')
s.res('RB0', *s.place(), 'rb0', 'vss', '0.5e-6', '77e-6', '40k, 0.2 V drop')

# pref, CM reference, sink and folding-level branches
s.mos('nmos', 'MB1', *s.place(), 'pref', 'ibf', 'rb1', 'vss', '10u', '4u', note='half unit, 2.5 uA, gate filtered')
s.res('RB1', *s.place(), 'rb1', 'vss', '0.5e-6', '154e-6', '80k, same drop as RB0')
s.mos('pmos', 'MP0', *s.place(), 'pref', 'pref', 'rp0', 'rp0', '10u', '2u', note='pmos diode, half unit')
s.res('RP0', *s.place(), 'vdd', 'rp0', '0.5e-6', '100e-6', '52k, 0.13 V drop')
s.res('RRA', *s.place(), 'vdd', 'vref', '0.5e-6', '385e-6', '200k, CM reference 0.4 of the way from nv to vdd')
s.res('RRB', *s.place(), 'vref', 'nv', '0.5e-6', '257e-6', '133k, centres the output swing')
s.mos('nmos', 'MV0', *s.place(), 'nv', 'nv', 'vss', 'vss', '2u', '4u', note='copy of MD0, tracks the swing floor')
s.mos('pmos', 'MP2', *s.place(), 'nx', 'pref', 'rp2', 'rp2', '10u', '2u', note='sink reference, tracks the tails')
s.res('RX', *s.place(), 'nx', 'nref', '0.5e-6', '250e-6', '130k, gives MP2 the tail drain voltage')
s.res('RP2', *s.place(), 'vdd', 'rp2', '0.5e-6', '100e-6', '52k, matches RP0')
s.mos('nmos', 'MN0', *s.place(), 'nref', 'nref', 'rn0', 'vss', '10u', '4u', note='sink diode, same as a sink unit')
s.res('RN0', *s.place(), 'rn0', 'vss', '0.5e-6', '129e-6', '67k, 0.16 V, keeps the sinks saturated at fast')
s.mos('pmos', 'MP1', *s.place(), 'nt', 'pref', 'rp1', 'rp1', '10u', '2u', note='nt source, 2.5 uA')
s.res('RP1', *s.place(), 'vdd', 'rp1', '0.5e-6', '100e-6', '52k, matches RP0')
s.mos('nmos', 'MD0', *s.place(), 'nt', 'nt', 'vss', 'vss', '2u', '4u', note='narrow diode, folding level')

# input pair and shared tail
s.column()
s.mos('pmos', 'M1', *s.place(), 'fp', 'inp', 'sp', 'sp', WIN, LIN, NGIN, 'wide for gm/Id, bulk at source')
s.mos('pmos', 'M2', *s.place(), 'fn', 'inn', 'sn', 'sn', WIN, LIN, NGIN, 'matched to M1')
s.res('RSP', *s.place(), 'sp', 'st', RS_W, RS_L, 'degeneration 3.9k, sets gain, gm Rs above 3, wide to match')
s.res('RSN', *s.place(), 'sn', 'st', RS_W, RS_L, 'matched to RSP')
s.units('pmos', 'MT', TAIL_UNITS, 'st', 'pref', 'rt', 'rt', '10u', '2u', 'tail 85 uA, 34 units, noise is common mode')
s.res('RT', *s.place(), 'vdd', 'rt', '17e-6', '100e-6', '1.5k, 34x wider')

# folding sinks and cascodes
s.column()
s.units('nmos', 'MS1', SINK_UNITS, 'fp', 'nref', 'rs1', 'vss', '10u', '4u', 'sink 47 uA, 19 units, two above the tail half')
s.res('RS1', *s.place(), 'rs1', 'vss', '4.5e-6', '61e-6', '3.5k, 19x wider')
s.units('nmos', 'MS2', SINK_UNITS, 'fn', 'nref', 'rs2', 'vss', '10u', '4u', 'sink 47 uA, 19 units')
s.res('RS2', *s.place(), 'rs2', 'vss', '4.5e-6', '61e-6', '3.5k, 19x wider')
s.units('nmos', 'MK1', 2, 'on', 'gk1', 'fp', 'vss', '10u', '2u', 'cascode, 2 units')
s.units('nmos', 'MK2', 2, 'op', 'gk2', 'fn', 'vss', '10u', '2u', 'cascode, 2 units')

# cascode boosters
s.column()
s.mos('nmos', 'MA1', *s.place(), 'gk1', 'fp', 'vss', 'vss', '2u', '4u', note='booster, copy of MD0, holds fp at nt')
s.mos('pmos', 'MQ1', *s.place(), 'gk1', 'pref', 'rq1', 'rq1', '10u', '2u', note='booster load, 2.5 uA')
s.res('RQ1', *s.place(), 'vdd', 'rq1', '0.5e-6', '100e-6', '52k, matches RP0')
s.mos('nmos', 'MA2', *s.place(), 'gk2', 'fn', 'vss', 'vss', '2u', '4u', note='booster, copy of MD0')
s.mos('pmos', 'MQ2', *s.place(), 'gk2', 'pref', 'rq2', 'rq2', '10u', '2u', note='booster load, 2.5 uA')
s.res('RQ2', *s.place(), 'vdd', 'rq2', '0.5e-6', '100e-6', '52k, matches RP0')

# top sources under CMFB control
s.column()
s.units('pmos', 'MU1', TOP_UNITS, 'on', 'cmi', 'ru1', 'ru1', '10u', '2u', 'top 5 uA, 2 units')
s.res('RU1', *s.place(), 'vdd', 'ru1', '0.5e-6', '40e-6', '20.8k, small drop for headroom')
s.units('pmos', 'MU2', TOP_UNITS, 'op', 'cmi', 'ru2', 'ru2', '10u', '2u', 'top 5 uA, 2 units')
s.res('RU2', *s.place(), 'vdd', 'ru2', '0.5e-6', '40e-6', '20.8k, small drop for headroom')

# load and CM sense
s.column()
s.chain('RLP', 'op', 'mid', LOAD_UNITS, LOAD_W, LOAD_L, 'load half, sets gain', 'lp')
s.chain('RLN', 'on', 'mid', LOAD_UNITS, LOAD_W, LOAD_L, 'load half, sets gain', 'ln')
s.cap('CFP', *s.place(), 'op', 'mid', '14e-6', '14e-6', 'bypass, speeds CM sense')
s.cap('CFN', *s.place(), 'on', 'mid', '14e-6', '14e-6', 'bypass, speeds CM sense')
s.cap('CM', *s.place(), 'mid', 'vss', '16e-6', '16e-6', 'CM loop margin, no differential load')

# CMFB amplifier
s.column()
s.mos('nmos', 'MF1', *s.place(), 'vdd', 'mid', 'cf1', 'vss', '4u', '4u', note='CM sense input')
s.res('RF1', *s.place(), 'cf1', 'ct', '0.5e-6', '100e-6', '52k, lowers loop gain for margin')
s.mos('nmos', 'MF2', *s.place(), 'cmo', 'vref', 'cf2', 'vss', '4u', '4u', note='reference input')
s.res('RF2', *s.place(), 'cf2', 'ct', '0.5e-6', '100e-6', '52k, matches RF1')
s.mos('nmos', 'MF0', *s.place(), 'ct', 'nt', 'vss', 'vss', '2u', '4u', note='tail 5 uA, 2 units of MD0, no drop', m=2)
s.mos('pmos', 'MU0', *s.place(), 'cmo', 'cmo', 'ru0', 'ru0', '10u', '2u', note='diode, half of MU1')
s.res('RU0', *s.place(), 'vdd', 'ru0', '0.5e-6', '80e-6', '2x RU1')

# output followers
s.column()
s.mos('nmos', 'MO1', *s.place(), 'vdd', 'op', 'outp', 'vss', '20u', '1u', note='follower, long for low Vt')
s.mos('nmos', 'MO2', *s.place(), 'vdd', 'on', 'outn', 'vss', '20u', '1u', note='follower, long for low Vt')
s.mos('nmos', 'MO3', *s.place(), 'outp', 'nt', 'vss', 'vss', '2u', '4u', note='sink 10 uA, no drop for swing', m=4)
s.mos('nmos', 'MO4', *s.place(), 'outn', 'nt', 'vss', 'vss', '2u', '4u', note='sink 10 uA, no drop for swing', m=4)

# Filter the bias at the mirror gate. Supply ripple on ib near the chopper
# frequency otherwise moves every current of the stage, and with them its output
# offset, which the bandpass passes and the demodulator brings to baseband.
s.column()
s.chain('RBF', 'ib', 'ibf', 10, '0.5e-6', '160e-6', '0.8 MOhm in all, pole near 45 kHz with MBF', 'bf')
s.mos('nmos', 'MBF', *s.place(), 'vss', 'ibf', 'vss', 'vss', '20u', '20u', note='gate capacitor, 4.4 pF')
s.write(OUTPUT)
