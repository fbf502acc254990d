# One-sided drive in the loops bench

## What failed

With the `bias` cell in place, the loops bench read a bandpass Q of 1.93 and 19.6 dB at 200 kHz at the typical corner, against 2.09 and 20.3 dB with a stiff `vcm`. The bandpass loop gain at 200 kHz also moved, from 17.2 to 18.5.

## Cause

`vcm` comes from a resistor divider of about 120 kOhm. The bench drove and probed one side only, so the low-pass feedback resistor Rg and the capacitor C2, both returned to `vcm`, carried an uncancelled current that moved `vcm`, and with it the bandpass op-amp's non-inverting input. In the channel the two sides carry opposite signals and these currents cancel.

## Fix

Both sides of the bandpass and the low-pass are now built as op-amp and network with their own probes, and every injection and the input are applied in antiphase on the two sides. A scratch run of the deck with 1 uF added on `vcm` then gave the same figures as the deck without it (Q 2.09, 20.3 dB, loop gain 17.2, typical corner).
