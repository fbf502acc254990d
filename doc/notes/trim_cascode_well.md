# Cascode wells of the cooled output

## What failed

With the pair's cascodes (100 um by 1 um, gate at `vss`) each in a well tied to its own source, the `channel` bench at the typical corner stopped with `timestep too small` at 13.2 us, just after the supply ramp (`signoff sim signoff/snica.toml channel --corner typ --samples 0`, schematic). The same run with the previous cooled output finished, and the `psrr` bench with the cascodes finished at 10 kHz with 64.2 dB and a code of 66.

## Cause

Each cascode source node then carried a well of its own, held only by the pair's drain while the pair and its tail start up. The node was not traced further.

## Fix

Both cascodes sit in the pair's well at `s1`. Their body effect lowers the pair's drain-source voltage from about 0.2 V to 0.176 V at every corner (scratch deck of the schematic `trim_output` netlist with the `trim` bench), which keeps the pair in saturation. RL was shortened from 62.35 um to 62.1 um, because the slow corner's output resistance rose to 330.0 kOhm.

## Slow-corner output resistance

With the cascodes in the pair's well and RL at 62.1 um, the `trim` bench at slow (20 samples) gave an output resistance of 330.74 kOhm, just outside 330 kOhm, and one slow and one fast sample gave a broken code sweep (steps of -2570 LSB at slow sample 17, a mean step of -325 uV at fast). Shortening RL raises the output resistance, so RL was lengthened to 62.55 um. The `trim` bench (schematic, 20 samples each) then gives 271.0, 329.4 and 280.4 kOhm at typ, slow and fast, an offset sigma of 168.5, 171.2 and 164.8 uV, and steps from 0.969 to 1.044 LSB, with no broken sweep. The broken sweeps were not traced, so they may come back with other seeds.
