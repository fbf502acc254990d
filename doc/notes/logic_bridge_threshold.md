# Calibration that never started in the channel bench

## What failed

The first channel run at the typical corner amplified the 300 uV step (about 60 dB) but never calibrated: `strobe` and `done` stayed low and the code stayed at 64 for the whole 0.8 ms.

## Cause

The clock reaches the logic's `adc_bridge` through the 1 kOhm source resistance of the bench clock. With separate `in_low` (0.4 V) and `in_high` (0.8 V) thresholds, the bridge passes an unknown state to the Icarus model while an edge crosses the band, and the search never left its start. Scratch decks of the bridge and the logic alone showed it: the same deck calibrated with the clock fed straight from an ideal source, and failed with the 1 kOhm in series.

## Fix

All logic inputs are read with one threshold at 0.6 V (`in_low = in_high`), so every edge is a clean 0 to 1 step in Icarus. The same scratch deck then raised `half` at 120 us and the first strobe at 195 us.
