# Crossings of the corners

The sign-off corners pair slow transistors with slow passives, the low supply and 0 C, and fast transistors with fast passives, the high supply and 85 C. The crossings below pair them otherwise, within the specification's supply and temperature ranges. They are run outside CI, once for each change that could move them, with

```
make crossings
```

which runs the bias, loops, startup, comparator, noise and trim benches and the whole channel at each crossing. The corners are defined in `crossings/crossings.toml`, which includes the sign-off configuration and adds only corners, so CI never runs them. The slow and cold crossing is the sign-off's own slow corner. Each run judges every row at every crossing, including rows that the specification sets at fewer corners, so a miss there is a miss of this record and not of the sign-off.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors, capacitors, HBT |
|---|---|---|---|---|
| `slow` | ss | 1.08 | 0 | wcs |
| `fast_hot_low` | ff | 1.08 | 85 | bcs |
| `slow_fast_passives` | ss | 1.08 | 0 | bcs |
| `fast_slow_passives` | ff | 1.32 | 85 | wcs |

## Results

Every figure below comes from commit 5e54668 (2026-12-24), the design of the cascoded reference and of the filter at A1's mirror gate, with `--samples 20` for the comparator and `--samples 0` for the rest. The core is simulated from its extracted layout, and the other blocks from their schematics. The make target runs the benches one after another. Here they ran side by side with the psrr seed record, as its own commands:

```
signoff sim crossings/crossings.toml BENCH -j 2 --corner slow,fast_hot_low,slow_fast_passives,fast_slow_passives --samples 0 --out build/crossings/BENCH
signoff sim crossings/crossings.toml channel -j 1 --corner CORNER --samples 0 --out build/crossings/channel_CORNER
```

The bias bench ran last, at commit 615fe7f with the same circuit, after the bench had been made to read the NMOS gate `nb` too. A first attempt at the block benches ran at `nice 19` beside a CI run, and every bench except the channel passed its `minutes` for lack of CPU. Those runs were thrown away and the block benches run again at normal priority. The channel runs of that attempt finished and are the ones listed.

| Figure | Limit | `slow` | `fast_hot_low` | `slow_fast_passives` | `fast_slow_passives` |
|---|---|---|---|---|---|
| Supply sensitivity of the bias gates (mV/V) | at most 3 | 1.19 | 1.41 | 1.31 | 1.16 |
| Bandpass loop gain at 200 kHz | at least 10 | 16.55 | 25.47 | 25.64 | 19.99 |
| Bandpass phase margin (deg) | at least 45 | 108.2 | 108.7 | 104.9 | 114.4 |
| Low-pass phase margin (deg) | at least 45 | 80.4 | 79.5 | 78.65 | 81.04 |
| CMFB phase margin (deg) | at least 45 | 63.12 | 61.54 | 59.96 | 62.99 |
| Trim output phase margin (deg) | at least 45 | 71.9 | 76.72 | 72.68 | 75.41 |
| Bandpass Q | | 2.084 | 2.090 | 2.105 | 2.078 |
| Bandpass centre (kHz) | | 165.9 | 244.4 | 247.8 | 163.7 |
| Start-up (us) | at most 100 | 6.65 | 2.83 | 7.32 | 8.28 |
| Common-mode sense at the end of the start-up run, from its reference (mV) | at most 100 | 28.6 | 76.0 | 32.4 | 63.7 |
| Comparator offset sigma, 20 samples (mV) | at most 5 (design 2.5) | 1.57 | 1.90 | stopped | stopped |
| Input noise at 200 kHz (nV/rtHz) | at most 40 at typ and slow | 38.88 | 45.58 | 37.48 | 45.06 |
| Amplifier noise (nV/rtHz) | | 26.54 | 28.35 | 24.93 | 29.59 |
| Trim node noise at 1 kHz (nV/rtHz) | | 61.7 | 66.6 | 60.6 | 67.7 |
| Trim output resistance, plain run (kOhm) | 270 to 330 | 326.9 | 280.7 | 238.7 | 353.8 |
| Trim output offset, plain run (uV) | | 192.4 | -19.6 | 379.5 | -728.7 |
| Trim steps, smallest and largest (LSB) | 0.9 to 1.1 | 0.982, 1.037 | 0.976, 1.017 | 0.983, 1.041 | 0.977, 1.019 |
| Trim output current (uA) | | 17.2 | 32.9 | 22.0 | 26.0 |
| Channel gain (dB) | 54 to 63 | 55.71 | 58.22 | 58.20 | 55.51 |
| Settling of the 300 uV step to 1 % (us) | | 64.0 | 46.4 | 45.6 | 64.2 |
| Offset before trim (uV) | | -184.9 | 28.2 | -378.0 | 736.2 |
| Offset after trim (uV) | +-30 | -4.93 | 8.33 | 7.29 | -5.59 |
| Trim code | | 55 | 65 | 45 | 101 |
| Calibration done after enable (us) | at most 600 | 550 | 550 | 550 | 550 |
| Power (uW) | at most 350 at typ | 223.4 | 427.5 | 283.6 | 426.0 |

The common-mode sense figure was read from the start-up runs' waveform files (`startup_ramp10u.txt` and `startup_ramp1m.txt` give the same figure), the largest distance of `xa1_mid` from `xa1_vref` over the last 10 us. The start-up bench allows 100 mV.

## Misses

The whole channel worked at every crossing, and its gain, calibration time and offset after trim meet their limits there. The offset before trim is that of the cooled trim output and the core without mismatch, and it moves with the crossing (736 uV at `fast_slow_passives`). Code 101 still leaves 26 codes of range.

The trim output's resistance leaves 270 to 330 kOhm at both crossings of transistors against passives: 238.7 kOhm at `slow_fast_passives` and 353.8 kOhm at `fast_slow_passives`. Rf and RL are rhigh, and the loop's transconductance follows the rppd of the reference, so the resistance follows the ratio of the two resistor families and the transistors' corner, and a crossing that pairs slow transistors with fast resistors, or the reverse, moves it furthest (Design review, Review of the drawn design, finding 15). The row holds the sign-off corners, where it already misses with mismatch (`snica:spec:trim_rout`), and the crossings' figures are recorded in the `crossings` row of `signoff/pending`.

In the comparator bench, one of the 20 mismatch samples stopped with `timestep too small` at node `inp` at each crossing of transistors against passives (sample 18 at `slow_fast_passives`, 1.005 us, and sample 2 at `fast_slow_passives`, 1.004 us, just after the strobe rises), as in the earlier records, so neither sigma was measured. `notes/comparator_crossing_timestep.md` traces the stop to the solver and records the attempts, none of which ended it. `signoff/pending` keeps this open.

The input noise is 45.6 and 45.1 nV/rtHz at the two crossings at 85 C, over 40. The specification sets that row at the typical and slow corners only, where it holds (38.6 and 38.9 in the sign-off run). Its cause at 85 C was not traced further. This is a miss of this record, not of the sign-off, and it is listed in `signoff/pending`.

At `fast_hot_low` the first stage's common-mode sense ends 76 mV from its reference, inside the bench's 100 mV. The cascoded reference no longer lowers its current at 1.08 V, which had left 32 mV there with the old reference (`notes/bias_supply_sensitivity.md`).

The power limit is set at the typical corner only, and it is printed here for every crossing. The fast transistors at 85 C draw 427.5 uW at 1.08 V and 426.0 uW at 1.32 V with slow passives, and the sign-off's own fast corner draws about 540 uW, so this is no new behaviour of the crossings.
