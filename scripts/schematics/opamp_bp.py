#!/usr/bin/env python3
"""Bandpass op-amp schematic"""

from miller import write_opamp

write_opamp('opamp_bp', 'Two-stage Miller op-amp, bandpass', {
    'M3': ('1.2u', '0.3u', 1, 'mirror load, 5 uA'),
    'M4': ('1.2u', '0.3u', 1, 'mirror diode, same as M3'),
    'M6': ('40u', '0.3u', 4, 'gm2 0.64 mS at 35 uA, output pole'),
    'M1': ('10u', '0.5u', 2, 'input pair, weak inversion for gm'),
    'M2': ('10u', '0.5u', 2, 'matched to M1'),
    'MB': ('2u', '2u', 1, '5 uA diode, long L for the mirrors'),
    'MT': ('4u', '2u', 2, 'tail 10 uA, two diode units'),
    'M7': ('14u', '2u', 7, 'sink 35 uA, seven diode units'),
}, rz=('14e-6', '7 kOhm, LHP zero for 2.5 pF load'), cc=('15e-6', '15e-6', '0.34 pF Miller, GBW about 35 MHz'))
