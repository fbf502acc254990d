# First-stage common-mode loop phase margin

## Method

The loop of `first_stage` is broken between its `cmo` and `cmi` ports with a zero-volt probe source, and the loop gain is found by Middlebrook's double injection. A first AC run drives the probe source and gives the voltage ratio Tv = -v(cmo)/v(cmi). A second run injects a current into `cmi` and gives the current ratio Ti from the probe current. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), so the loading on both sides of the break is kept. The deck feeds the stage from the `bias` cell, holds both inputs at 0.2 V behind 300 kOhm and 1 pF, and loads each output with the bandpass input (53 kOhm, then 4.5 pF and 3 pF to 0.55 V).

## Results

| Corner | DC loop gain | Unity gain | Phase margin |
|---|---|---|---|
| typ | 38.9 dB | 5.4 MHz | 63 deg |
| slow | 37.5 dB | 4.8 MHz | 65 deg |
| fast | 39.0 dB | 5.2 MHz | 60 deg |
| ss, 85 C, 1.08 V | 36.9 dB | 3.9 MHz | 63 deg |
| ff, 0 C, 1.32 V | 39.5 dB | 6.1 MHz | 59 deg |

## First cut

The first version used 20 um wide units for the top PMOS sources and the CMFB diode. Their gate capacitance put the second pole at the `cmo` node near the unity-gain frequency, and the margin was 44 deg at typ and 40 deg at fast. Halving the unit width moved that pole up and the margin to 53 deg at typ and 50 deg at fast. A later change to 5.5 kOhm of degeneration per side with a longer load kept the gain and raised the margins to the figures above.

## Extracted core

The loops bench measures this loop on the `first_stage` schematic, because the loop closes inside the drawn core. On the split core of commit ffde413, whose pins `cmo` and `cmi` let the bench open the loop at the extracted layout, the loop was measured once (`signoff sim signoff/snica.toml loops --corner typ -j 1` and `--corner slow,fast -j 1`, extracted core, chopper held in phase 1, with `modulator` also left out of the library's cells):

| Corner | Extracted, commit ffde413 | Schematic, `.ci/run` of commit be8ad2f |
|---|---|---|
| typ | 70.05 deg at 1.97 MHz | 61.05 deg at 2.62 MHz |
| slow | 72.16 deg at 1.72 MHz | 63.06 deg at 2.29 MHz |
| fast | 67.28 deg at 2.13 MHz | 59.65 deg at 2.79 MHz |

The wiring lowers the crossover by about a quarter and adds 8 to 9 degrees at every corner, so the schematic's figure is the lower one. That core was withdrawn because of the channel's solver stops (see the note on channel runs that stopped at the slow corner and at clock edges), and the bench is back on the schematic.
