# Mirror ratio and narrow-width effect

## What failed

The first cut of `opamp_bp` drew 61 uA instead of 50 uA at the typical corner. Its output sink, a 14 um wide device in two fingers, carried 50 uA from the 5 uA diode, which is 2 um wide, where a ratio of seven was intended.

## Cause

A 2 um wide NMOS carries less current per micron than a wide one at the same bias, so a mirror ratio set by total width alone comes out high. An operating point of one 2 um device against 14 um devices in one and two fingers at 0.4 V showed 5.2, 53 and 45 uA.

## Fix

Every mirror in `opamp_bp` and `opamp_lp` is built from fingers of the diode's own width: the tail of `opamp_bp` has two 2 um fingers and its sink seven. The op-amp then drew 51 uA including the 5 uA reference, and the sink carried 36.7 uA at typical and 36.2 uA at the slow corner, as the operating point of the scratch bandpass loop deck showed.
