#!/usr/bin/env python3
"""Low-pass op-amp schematic"""

from miller import write_opamp

write_opamp('opamp_lp', 'Two-stage Miller op-amp, low-pass', {
    'M3': ('1u', '1u', 1, 'mirror load, 1 uA'),
    'M4': ('1u', '1u', 1, 'mirror diode, same as M3'),
    'M6': ('4u', '0.5u', 1, 'second stage, 4 uA'),
    'M1': ('4u', '1u', 1, 'input pair at 1 uA'),
    'M2': ('4u', '1u', 1, 'matched to M1'),
    'MB': ('1u', '4u', 1, '2 uA diode, long L for the mirrors'),
    'MT': ('1u', '4u', 1, 'tail 2 uA, one diode unit'),
    'M7': ('2u', '4u', 2, 'sink 4 uA, two diode units'),
}, rz=('40e-6', '20 kOhm, cancels the RHP zero'), cc=('26e-6', '26e-6', '1 pF Miller, GBW about 4 MHz'))
