# Supply ripple next to the chopper frequency

## What failed

Supply ripple at 190 kHz reaches the output only where it becomes a differential signal after the modulator and before the demodulator, which then moves it to 10 kHz. The psrr row holds 60 dB, and the design keeps 66 dB on every mismatch sample. At commit 46e03b6 the slow corner missed that margin on two samples:

| Run | Sample | Code | Rejection (dB) | Gain (dB) |
|---|---|---|---|---|
| `signoff sim signoff/snica.toml psrr --corner slow --samples 2 --at fripple=190e3 -j 2` | plain | 55 | 69.92 | 55.55 |
| same | 1 | 53 | 71.46 | 55.61 |
| same | 2 | 53 | 63.76 | 55.36 |
| same with `--seed 7` | 70002 | 57 | 66.79 | 55.40 |
| same with `--seed 7` | 70001 | 66 | stopped at 156.25 us | |

The core was simulated from its extracted layout and the other blocks from their schematics, as in every run of this note.

## Trace

The paths were separated in scratch copies of these run folders, which are not kept. Each copy runs the ripple run alone at the code of its trim run and takes the gain from that trim run. Every block of `snica` was given its own supply source, and the ripple was put on some of them only. On sample 70002 the copy with every source rippled gave 66.79 dB, as the bench did, the core's supply alone gave 69.98 dB, and every supply but the core's gave 71.72 dB.

Static AC decks then ranked the paths faster. They hold the clocks in each of the two modulator phases and put an AC source on one supply at a time. The mean of the two phases' responses at `bpp - bpn` is the part that the modulator does not chop, and half the difference of the two phases' responses to the detector is the signal gain G. A path of response S then gives an estimate of 20 log10(4 G / (pi S)). The estimate gave 67.2 dB for sample 70002 and 70.1 dB for its core alone, close to the transients above, and 66.4 dB for sample 2, 2.6 dB above its transient. The core's supply was split further in the extracted netlist, into the wiring capacitance to `vdd` of each net and the devices of the modulator, the followers and the rest of the first stage. The bias block's share was split among its outputs with a series source on each, and the parts add up to the block's own path within 7 to 30 %.

| Path, estimate alone (dB) | Plain | Sample 2 | Sample 70002 |
|---|---|---|---|
| Every supply | 70.7 | 66.4 | 67.2 |
| `bias`, through `ibfs` into the first stage | 84.3 | 70.4 | 70.7 |
| `bias`, through `pb` into the trim output | 73.8 | 72.1 | 71.1 |
| `trim_output`'s own supply | 73.3 | 71.4 | 70.8 |
| Wiring to `vdd` of `op` and `on` | 82.5 | 82.5 | 82.5 |
| Other wiring to `vdd` in the core | 75.4 | 75.4 | 75.4 |
| First-stage devices | 82.8 | 75.5 | 77.4 |
| Each `opamp_bp` | 79.6 | 79.2 | 79.4 |
| Clocks, DAC, modulator wells, followers' drains, low-pass and comparator | 112.0 and more | 97.6 and more | 103.7 and more |

Estimates of different paths add with their phases, not in dB. The trim output's supply and `pb` move the trim node in opposite directions and largely cancel, and so do the two bandpass sides. The wiring paths are the same with and without mismatch, so they come from the drawn layout: `inp` has 1.11 fF to `vdd` and `inn` 0.69 fF, `op` 12.5 fF and `on` 1.39 fF, and `fn` 8.78 fF and `fp` 1.79 fF. In the plain run the wiring of the four input nets alone gives 77.0 dB, that of `op` 81.5 dB and that of `fp` and `fn` 86.6 dB. These paths set most of the plain run's figure.

## Cause

The largest path that mismatch opens is the first stage's bias current. `ibfs` moves by 2.84 to 2.87 uA per volt of supply at 190 kHz, 57 % of its 5 uA, and every current of the first stage follows it through MB0 and MB1. The stage's differential output offset, which the bandpass blocks at DC, moves with those currents, and the ripple on it passes the bandpass like a signal at 190 kHz. On sample 70002 the output offset was 18.0 and 19.4 mV in the two phases, which would give 3.7 mV per uA if it scaled with the current, and the part of the output's response to `ibfs` that the modulator does not chop was 5.0 mV per uA. The plain run, with 0.2 mV of offset, gave 1.5 mV per uA. Through this path the plain run gives 84.3 dB and samples 2 and 70002 give 70.4 and 70.7 dB.

In the copies of samples 2 and 70002 at 190 kHz, an ideal 2 nF from `ibfs` to ground raised the figures from 63.76 and 66.79 dB to 67.72 and 68.79 dB, and an ideal 1 MOhm with 4 pF at MB1's gate raised them to 67.23 and 69.61 dB.

## Fix

MB1's gate, which sets every current of the first stage, is fed from `ib` through RBF, ten rppd units of 0.5 by 160 um (about 0.83 MOhm at typ), and held by MBF, an NMOS gate capacitor of 20 by 20 um (4.4 pF with the slow models and 0.43 V on it). The pole lies near 45 kHz, so the ripple at 190 kHz is 13 dB down. MB1 draws no DC current, so the operating point does not move. The drawn core gains the ten resistor bars in its resistor row and the capacitor at the left end of the second NMOS row, and grows from 216.9 to 237.6 um in width. `make drc` and `make lvs` pass. The layout change also reroutes some tracks, so the wiring paths above change with it. The plain run's figure at slow rose from 69.92 to 75.67 dB.

With the filter, slow sample 1 stopped with `timestep too small` at node `vref` at 136.25 us of its ripple run, on a demodulator clock edge, and so did sample 70003. A standalone copy of each run finished with 10 pF from `vref` to ground, which the channel bench already has (`channel_solver_stops.md`), and so did the copy of sample 1 with `abstol=1e-11` instead. The psrr bench now decouples `vref` in the same way. At 190 kHz the reference's 1 kOhm is far below the 84 kOhm of 10 pF, so the figures do not move: the copy of sample 1 gave 90.01 dB with the capacitor and 90.00 dB as a ripple run alone without it.

## Runs

Every run below is `signoff sim signoff/snica.toml psrr --samples 2 --at fripple=190e3 -j 2` with the corner and seed of its row, at commit b0f6e77 (the filter, without the bench's capacitor on `vref`). The seed 7 row at slow used `--samples 4`. The plain runs gave 78.95, 75.67 and 79.71 dB at typ, slow and fast.

| Corner | Seed | Sample | Code | Rejection (dB) | Gain (dB) |
|---|---|---|---|---|---|
| slow | default | 1 | 54 | stopped at 136.25 us | |
| slow | default | 2 | 52 | 79.16 | 55.78 |
| slow | 7 | 70001 | 67 | 69.89 | 55.71 |
| slow | 7 | 70002 | 57 | 87.57 | 55.68 |
| slow | 7 | 70003 | 48 | stopped at 136.25 us | |
| slow | 7 | 70004 | 51 | 72.20 | 55.89 |
| slow | 11 | 110001 | 57 | 72.50 | 55.76 |
| slow | 11 | 110002 | 65 | 71.62 | 55.57 |
| slow | 12 | 120001 | 60 | 75.31 | 55.59 |
| slow | 12 | 120002 | 37 | 73.30 | 56.16 |
| typ | default | 1 | 64 | 84.84 | 62.15 |
| typ | default | 2 | 64 | 83.52 | 62.14 |
| typ | 7 | 70001 | 78 | 73.10 | 62.36 |
| typ | 7 | 70002 | 68 | 86.77 | 62.17 |
| fast | default | 1 | 64 | 88.63 | 58.83 |
| fast | default | 2 | 66 | 90.06 | 58.88 |
| fast | 7 | 70001 | 77 | 71.85 | 59.01 |
| fast | 7 | 70002 | 71 | 85.91 | 58.92 |

The two stopped runs, copied standalone with 10 pF on `vref`, gave 90.01 dB (sample 1, code 54) and 75.55 dB (sample 70003, code 48).

With the bench's capacitor on `vref`, `signoff sim signoff/snica.toml psrr --corner typ,slow,fast --samples 2 --at fripple=190e3 -j 2` at commit 8a021b4 ran CI's set at 190 kHz, and every run finished.

| Corner | Plain (dB) | Sample 1 (dB) | Sample 2 (dB) |
|---|---|---|---|
| typ | 78.94 | 84.84 | 83.53 |
| slow | 75.67 | 90.01 | 79.16 |
| fast | 79.71 | 88.63 | 90.06 |

The figures that the earlier commit also gave moved by at most 0.01 dB, and the codes did not change.

The other two ripple frequencies were run on CI's samples at slow and fast with `signoff sim signoff/snica.toml psrr --corner slow,fast --samples 2 --at fripple=10e3,1.1e6 -j 2` at commit 8a021b4, and every run finished. At 1.1 MHz the samples give 93.22 and 98.90 dB at slow and 102.26 and 106.85 dB at fast. At 10 kHz they give 61.37 and 61.36 dB at slow and 60.08 and 60.18 dB at fast, with plain runs of 61.41 and 60.12 dB, as before the filter. That line comes from the trim output's bias and stays under the design's 66 dB.

Every sample run meets the design's 66 dB at 190 kHz. The filter costs no noise, loop margin or current. The runs below were made at commit 8a021b4, whose circuit is that of commit b0f6e77, and the figures before are those of the sign-off run of commit 70b99cd (`doc/datasheet.md`). The core bench (`signoff sim signoff/core.toml core --corner typ,slow,fast -j 1`, commit b0f6e77) gave a first-stage gain of 36.67, 35.60 and 37.54 dB, inside its 35 to 39 dB.

| Run | Figure | Before | After |
|---|---|---|---|
| `signoff sim signoff/snica.toml noise --corner typ,slow -j 2` | input noise at typ and slow (nV/rtHz) | 38.32 and 38.89 | 38.32 and 38.82 |
| `signoff sim signoff/snica.toml loops --corner typ -j 2` | common-mode loop's phase margin at typ (deg) | 61.05 | 61.03 |
| `signoff sim signoff/snica.toml channel --corner typ --samples 0 -j 2` | channel gain at typ (dB) | 62.03 | 62.12 |
| same | power at typ (uW) | 336 | 335.6 |

## What is left

The lowest figure is 69.89 dB, slow sample 70001. In a static AC deck made from its run folder at commit b0f6e77 the first-stage devices' own supply path leads with 71.7 dB alone. That supply moves the first stage's own common-mode reference, the divider RRA and RRB, by 0.46 V per volt at 190 kHz, and the common-mode loop follows it, so the first stage's outputs carry 0.53 V per volt of common-mode ripple. Each single-ended bandpass amplifies it to 4.6 V per volt at its output, and the mismatch of the two sides (1.4 % on this sample) turns it into a differential signal. The wiring to `vdd` of the input nets comes next, with 77.7 dB alone.

Neither path was changed here. A closer match of the two bandpass sides, or a common-mode reference of the first stage that follows `vcm` at 190 kHz, would shorten the common-mode path. `vss` tracks on both sides of the input tracks, with `op` and `on` routed alike, would shorten the wiring paths. The 10 kHz line, which the trim output's bias sets, is not affected by either.
