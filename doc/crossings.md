# Crossings of the corners

The sign-off corners pair slow transistors with slow passives, the low supply and 0 C, and fast transistors with fast passives, the high supply and 85 C. The crossings below pair them otherwise, within the specification's supply and temperature ranges. They are run outside CI, once for each change that could move them, with

```
make crossings
```

which runs the loops, startup, comparator, noise and trim benches and the whole channel at each crossing. The corners are defined in `crossings/crossings.toml`, which includes the sign-off configuration and adds only corners, so CI never runs them. The slow and cold crossing is the sign-off's own slow corner. Each run judges every row at every crossing, including rows that the specification sets at fewer corners, so a miss there is a miss of this record and not of the sign-off.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors, capacitors, HBT |
|---|---|---|---|---|
| `slow` | ss | 1.08 | 0 | wcs |
| `fast_hot_low` | ff | 1.08 | 85 | bcs |
| `slow_fast_passives` | ss | 1.08 | 0 | bcs |
| `fast_slow_passives` | ff | 1.32 | 85 | wcs |

## Results

Every figure below comes from `signoff sim crossings/crossings.toml BENCH --corner slow,fast_hot_low,slow_fast_passives,fast_slow_passives -j 3` at commit 3b18715 on 2026-12-23, with `--samples 20` for the comparator and `--samples 0` for the rest. The loops, startup, comparator and noise runs ended between 23:15 and 23:25 UTC, and the channel runs at 23:52 UTC. The core (modulator and first stage) is simulated from its extracted layout, and the other blocks from their schematics. The trim bench was not run at the crossings for this record.

The core of commit 3b18715 brought the first stage's common-mode loop out as two pins, joined in the parent, so that the loops bench could open it. That change was withdrawn afterwards (see `notes/channel_solver_stops.md`), and the design returned to the core of commit d5773f8, which ties the loop inside. The two cores have the same devices and connections, and differ only in the routing of that net. These runs were not repeated on the core of commit d5773f8.

| Figure | Limit | `slow` | `fast_hot_low` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|
| Bandpass loop gain at 200 kHz | at least 10 | 16.38 | 24.48 | 24.99 | 20.13 |
| Bandpass phase margin (deg) | at least 45 | 107.9 | 107.0 | 104.1 | 114.7 |
| Low-pass phase margin (deg) | at least 45 | 80.4 | 79.4 | 78.6 | 81.1 |
| CMFB phase margin (deg) | at least 45 | 72.5 | 69.8 | 68.9 | 70.8 |
| Trim output phase margin (deg) | at least 45 | 72.0 | 76.4 | 73.0 | 75.4 |
| Bandpass Q | | 2.084 | 2.091 | 2.106 | 2.078 |
| Bandpass centre (kHz) | | 165.9 | 244.2 | 247.7 | 163.8 |
| Start-up (us) | at most 100 | 0.375 | 0.375 | 0.224 | 0.425 |
| Comparator offset sigma, 20 samples (mV) | at most 5 (design 2.5) | 1.57 | 1.90 | stopped | stopped |
| Input noise at 200 kHz (nV/rtHz) | at most 40 at typ and slow | 38.9 | 45.3 | 37.5 | 45.0 |
| Amplifier noise (nV/rtHz) | | 26.6 | 28.3 | 25.0 | 29.6 |
| Trim node noise at 1 kHz (nV/rtHz) | | 61.7 | 66.1 | 60.6 | 67.4 |
| Channel gain (dB) | 54 to 63 | 55.41 | 58.41 | 58.23 | 55.32 |
| Settling of the 300 uV step to 1 % (us) | | 63.9 | 46.6 | 45.7 | 64.2 |
| Offset before trim (uV) | | -178.6 | 272.2 | -345.9 | 702.4 |
| Offset after trim (uV) | +-30 | 5.33 | -2.85 | -1.61 | 4.28 |
| Trim code | | 55 | 78 | 47 | 99 |
| Calibration done after enable (us) | at most 600 | 550 | 550 | 550 | 550 |
| Power (uW) | at most 350 at typ | 222.3 | 403.9 | 275.3 | 436.2 |

## Misses

The whole channel worked at every crossing, and its gain, calibration time and offset after trim meet their limits there. The offset before trim is that of the cooled trim output and the core without mismatch, and it moves with the crossing (702 uV at `fast_slow_passives`). Code 99 still leaves 28 codes of range.

In the comparator bench, one of the 20 mismatch samples stopped with `timestep too small` at node `inp` at each crossing of transistors against passives (sample 18 at `slow_fast_passives`, 1.005 us, and sample 2 at `fast_slow_passives`, 1.004 us, just after the strobe rises), as in the earlier record, so neither sigma was measured (see `notes/comparator_crossing_timestep.md`). The comparator has not changed since then, and a scratch copy of the bench with `method=trap` had finished every sample there, with sigmas of 1.55 and 1.95 mV. `signoff/pending` keeps this open.

The input noise is 45.3 and 45.0 nV/rtHz at the two crossings at 85 C, over 40. The specification sets that row at the typical and slow corners only, where it holds (38.3 and 38.9 in the sign-off run). Its cause at 85 C was not traced further. This is a miss of this record, not of the sign-off, and it is listed in `signoff/pending`.

The power limit is set at the typical corner only, and it is printed here for every crossing. The fast transistors at 85 C draw 403.9 uW at 1.08 V and 436.2 uW at 1.32 V with slow passives, and the sign-off's own fast corner draws about 540 uW, so this is no new behaviour of the crossings.
