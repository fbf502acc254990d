# Offset spread of the cooled output

## What failed

The input offset of the cooled trim output had a sigma of 341, 345 and 324 uV over 20 mismatch samples at the typical, slow and fast corners, against 300 uV (`signoff sim signoff/snica.toml trim`, schematic). With `--seed 1` the typical corner gave 401 uV over 19 samples, and the twentieth sample stopped in the code sweep with `timestep too small`.

## Cause

Each device's mismatch parameters were moved one at a time by `alter` in a scratch copy of the `trim` deck of sample 10004 at the typical corner (schematic), and the change of the offset was scaled by the kit's mismatch sigma (2.2 mV um for PMOS and 3.9 mV um for NMOS threshold, 2 nm of length). The offset at the trim node is 15/16 of the amplifier's input offset.

| Devices | Sensitivity to 1 mV of threshold | Sigma of the offset |
|---|---|---|
| Main pair, 100 um by 1.5 um each | 0.95 | 177 uV each (threshold 170, length 48) |
| NMOS mirror, 40 um by 10 um | 0.65 to 0.67 | 128 and 130 uV |
| DAC pair at a tenth of the current, 10 um by 1.5 um | 0.095 | 54 uV each |
| `vlr` and `vdr` dividers | | 26 uV |
| Tail, cascodes and bias | | below 2 uV |
| Sum | | 321 uV |

The pair could not simply be made larger, because its gate is part of the 1 pF. Most of its share of the node capacitance was not the gate area but the overlap capacitance to its drain (39 fF at 100 um), which the gain of 15 multiplies to about 0.6 pF. The first attempt's larger pairs (scratch Monte Carlo of 12 samples) gave 263 uV with a 150 um wide pair and 275 uV with 2.5 um long pairs, and each added about 0.3 pF. An 80 um by 20 um mirror gave 283 uV and took 0.2 pF off the node at the fast corner.

## Fix

A PMOS cascode with its gate at `vss` (100 um by 1 um), first in its own well, now sits between each pair drain and its load. The drains of the pair stay at about 0.37 V, so the gain no longer acts on the overlap capacitance, and the freed capacitance pays for a pair of 150 um by 2.25 um (the same W/L, so the pair stays near weak inversion and its gm still tracks 1/R). The mirror is 80 um by 20 um, with the output device 0.6 % wider to cancel the drain-voltage difference, and the DAC pair is 20 um by 3 um. The DAC pair was tried at 40 um by 6 um first, but its gate leakage into the fine string's taps spread the steps to 0.948 to 1.057 LSB at the fast corner. RL was shortened to 62.35 um to recentre the output resistance, and CT grown to 23.6 um square (0.84 pF) to restore the node capacitance.

The same sensitivity run predicts 198 uV (pair 119 uV each, mirror 66, DAC pair 28, dividers 26). The `trim` bench (schematic) then gives:

| Corner | Offset sigma, 20 samples | Nominal offset | Output resistance | Node capacitance with the modulator load |
|---|---|---|---|---|
| typ | 168 uV | -38 uV | 270.65 kOhm | 1.316 pF |
| slow | 171 uV | 182 uV | 329.09 kOhm | 1.395 pF |
| fast | 164 uV | -34 uV | 280.25 kOhm | 1.398 pF |

Note that the output resistance still spreads by 1.216 times between the typical and slow corners, against a band of 1.222, so the margin to each bound is under 1 kOhm.

The `loops` bench (schematic, `--samples 0`) gives a phase margin of 71.8, 71.7 and 76.9 degrees for the cooled output's loop at typ, slow and fast, against 77, 77 and 82 before the change.

The channel bench stopped after the supply ramp with the cascodes in their own wells, so they now sit in the pair's well and RL is 62.55 um (`trim_cascode_well.md`, which gives the final figures).
