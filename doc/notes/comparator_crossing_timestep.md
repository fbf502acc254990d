# Comparator bench stops at the crossings of transistors and passives

## What failed

In `make crossings` runs at commit 4ee6f20 (schematic, 20 mismatch samples each), one comparator sample stopped with `timestep too small` on node `inp` at each crossing of transistors against passives. Sample 18 stopped at 1.005 us at `slow_fast_passives` (ss transistors with bcs passives, 1.08 V, 0 C), and sample 2 at 1.004 us at `fast_slow_passives` (ff transistors with wcs passives, 1.32 V, 85 C). Both times lie 3 to 5 ns after the strobe starts to rise. A sample that stops voids the sigma of its corner, so neither crossing has a comparator figure. The other samples, and all 20 at `slow` and `fast_hot_low`, finished.

## Cause

Traced on commit 46e03b6 with `signoff sim crossings/crossings.toml comparator --corner slow_fast_passives,fast_slow_passives --samples 20 -j 2` (schematic), which stopped the same two samples at the same times, and with ngspice on copies of their run folders.

The stop falls in one search step of the thirteen, 3 to 5 ns after the strobe rises, while the latch regenerates. The input pair's kick pulls `inp` and `inn` down by about 180 mV through the 10 kOhm sources, and the step is 0.09 mV from the sample's threshold, so the decision is still open. From there the Newton iteration fails at every step size down to 1e-20 s, as in the channel's stops. The stop does not belong to one input value or state:

- The failing step alone, started with the latch set either way, finishes.
- The same eight steps with their inputs typed as decimal numbers finish. The bench's search computes the same values in floating point, and they differ only in the last bits.
- Every operating point after the first needs dynamic gmin stepping when it starts from the last step's solution, except the one before the failing step.

So the stop is a chaotic event of the solver, the same mechanism as in `channel_solver_stops.md`.

## Attempts

| Change (bench copy, schematic) | Samples that stop |
|---|---|
| None, gear | `slow_fast_passives` 18, `fast_slow_passives` 2 |
| `method=trap` for this bench | both crossings finish (offsets -0.39 and -0.18 mV), but typ sample 13 and fast sample 4 stop at the sign-off corners |
| 30 fF on each input, the wiring that the channel puts on `outp` and `outn` | `slow` 7, `slow_fast_passives` 3, `fast_slow_passives` 5 and 16 |
| Maximum step 5 ns or 2 ns | `fast_slow_passives` 2 still stops |
| Maximum step 1 ns | both finish, at six times the bench's CPU time |

The sign-off corners were run for the trap and 30 fF attempts with 20 samples each (`signoff sim signoff/snica.toml comparator --corner typ,slow,fast --samples 20 -j 2`). Without a change every sample there finishes, with sigmas of 1.71, 1.57 and 1.96 mV. Each change only moves the stops, and none of them was kept.

## Fix

None. The bench is unchanged, and both crossings' comparator sigmas stay unmeasured in `crossings` of `signoff/pending`. A 1 ns step would add about 25 CPU minutes to CI, which is already over its budget.
