# Supply rejection with mismatch

The psrr bench trims each mismatch sample before it applies the ripple, because an untrimmed sample can drive the channel's output into clipping. Its first run lasts 110 us at code 64 without ripple. It stops at 40 us, reads the dark output from 35 to 40 us, and then steps the detector by 300 uV with the sign that drives the output towards zero, so that both readings stay linear. The output 65 to 70 us after the step gives the gain and the code, since the trim is linear (20 uV a step at the input, the output falling as the code rises). The second run lasts 190 us at that code with a 10 mV sine on the supply, and the post reads the worst output line at the ripple frequency and at its beats with the first seven chopper harmonics from 90 to 190 us (whole 10 kHz cycles), divided by the gain of the first run. The first 90 us let the start-up of the channel settle (`notes/psrr_startup_tail.md`). The post fails when the ripple run is more than two steps from zero, because its figure would then not be that of a trimmed part.

CI holds two samples at each corner and ripple frequency against the specification's 60 dB (project row `psrr_mismatch`). The design holds itself to 66 dB on every sample at every corner and ripple frequency, as margin against mismatch. More seeds are run outside CI with

```
make psrr-seeds PSRR_SEEDS="7 11 12 13 14 15"
```

which runs two samples of each seed at every corner and ripple frequency.

## Results

The table below comes from commit 5e54668, the design of the cascoded reference and of the filter at A1's mirror gate, on 2026-12-24. Each of the 18 seed and ripple pairs ran as `signoff sim signoff/snica.toml psrr -j 1 --corner typ,slow,fast --samples 2 --seed SEED --at fripple=RIPPLE --out build/psrr_seeds/SEED-RIPPLE`, the command of one make step, with the pairs run side by side in place of one after another. The core is simulated from its extracted layout and the other blocks from their schematics. Every seed's call repeats the plain run without mismatch, which is listed once as sample "none", from seed 7. The sign-off run's own two samples at each corner and frequency are in the README.

| Ripple | Corner | Seed | Sample | Code | Rejection (dB) | Worst line (kHz) | Gain (dB) | Residual (uV) |
|---|---|---|---|---|---|---|---|---|
| 10 kHz | typ | - | none | 66 | 82.2 | 10 | 62.18 | 6.2 |
| 10 kHz | typ | 7 | 70001 | 71 | 82.5 | 10 | 62.33 | -3.9 |
| 10 kHz | typ | 7 | 70002 | 79 | 82.4 | 10 | 62.33 | -8.2 |
| 10 kHz | typ | 11 | 110001 |  | not measured, timed out | | | |
| 10 kHz | typ | 11 | 110002 | 78 | 82.1 | 10 | 62.36 | -0.3 |
| 10 kHz | typ | 12 | 120001 | 82 | 81.9 | 10 | 62.18 | 14.0 |
| 10 kHz | typ | 12 | 120002 | 51 | 82.5 | 10 | 62.27 | 12.4 |
| 10 kHz | typ | 13 | 130001 | 72 | 83.3 | 10 | 62.22 | -7.3 |
| 10 kHz | typ | 13 | 130002 | 64 | 82.4 | 10 | 62.16 | 0.7 |
| 10 kHz | typ | 14 | 140001 | 53 | 82.6 | 10 | 62.38 | -2.7 |
| 10 kHz | typ | 14 | 140002 | 73 | 82.0 | 10 | 62.26 | 4.9 |
| 10 kHz | typ | 15 | 150001 | 67 | 82.2 | 10 | 62.19 | -7.9 |
| 10 kHz | typ | 15 | 150002 | 53 | 82.6 | 10 | 62.42 | 8.7 |
| 10 kHz | slow | - | none | 54 | 77.5 | 10 | 55.88 | 14.2 |
| 10 kHz | slow | 7 | 70001 | 59 | 77.4 | 10 | 55.95 | 10.2 |
| 10 kHz | slow | 7 | 70002 | 68 | 77.2 | 10 | 55.69 | -3.6 |
| 10 kHz | slow | 11 | 110001 |  | not measured, timed out | | | |
| 10 kHz | slow | 11 | 110002 | 66 | not measured, timed out | | | |
| 10 kHz | slow | 12 | 120001 | 72 | 77.1 | 10 | 55.66 | -3.4 |
| 10 kHz | slow | 12 | 120002 | 40 | 78.0 | 10 | 56.08 | 3.9 |
| 10 kHz | slow | 13 | 130001 | 60 | 77.3 | 10 | 55.66 | 4.2 |
| 10 kHz | slow | 13 | 130002 | 50 | 77.2 | 10 | 55.90 | 16.0 |
| 10 kHz | slow | 14 | 140001 | 42 | 77.8 | 10 | 56.26 | -5.8 |
| 10 kHz | slow | 14 | 140002 | 62 | 77.0 | 10 | 55.67 | -0.2 |
| 10 kHz | slow | 15 | 150001 | 54 | 77.3 | 10 | 55.87 | 14.5 |
| 10 kHz | slow | 15 | 150002 | 43 | stopped: Timestep too small; time = 0.00015625, timestep = 3.125e-19: trouble with node "det_source | | | |
| 10 kHz | fast | - | none | 64 | 80.0 | 10 | 58.78 | 8.1 |
| 10 kHz | fast | 7 | 70001 |  | not measured, timed out | | | |
| 10 kHz | fast | 7 | 70002 |  | not measured, timed out | | | |
| 10 kHz | fast | 11 | 110001 | 60 | not measured, timed out | | | |
| 10 kHz | fast | 11 | 110002 | 78 | not measured, timed out | | | |
| 10 kHz | fast | 12 | 120001 | 81 | 80.1 | 10 | 59.13 | 3.1 |
| 10 kHz | fast | 12 | 120002 | 50 | 80.2 | 10 | 59.08 | -4.1 |
| 10 kHz | fast | 13 | 130001 | 70 | 79.9 | 10 | 58.92 | -5.0 |
| 10 kHz | fast | 13 | 130002 | 64 | 80.1 | 10 | 58.84 | 2.0 |
| 10 kHz | fast | 14 | 140001 | 49 | 80.3 | 10 | 58.99 | 4.4 |
| 10 kHz | fast | 14 | 140002 | 73 | 80.2 | 10 | 58.94 | 7.8 |
| 10 kHz | fast | 15 | 150001 | 66 | 80.1 | 10 | 58.82 | 0.3 |
| 10 kHz | fast | 15 | 150002 | 51 | 79.7 | 10 | 59.03 | -9.4 |
| 190 kHz | typ | - | none | 66 | 78.0 | 10 | 62.18 | 6.2 |
| 190 kHz | typ | 7 | 70001 | 71 | 79.1 | 10 | 62.33 | -3.9 |
| 190 kHz | typ | 7 | 70002 | 79 | 76.8 | 10 | 62.33 | -8.3 |
| 190 kHz | typ | 11 | 110001 | 60 | 75.6 | 10 | 62.15 | 9.0 |
| 190 kHz | typ | 11 | 110002 | 78 | not measured, timed out | | | |
| 190 kHz | typ | 12 | 120001 | 82 | 73.4 | 10 | 62.18 | 13.9 |
| 190 kHz | typ | 12 | 120002 | 51 | 75.7 | 10 | 62.27 | 12.4 |
| 190 kHz | typ | 13 | 130001 | 72 | 75.5 | 10 | 62.22 | -7.3 |
| 190 kHz | typ | 13 | 130002 | 64 | 79.7 | 10 | 62.16 | 0.7 |
| 190 kHz | typ | 14 | 140001 | 53 | 76.8 | 10 | 62.38 | -2.7 |
| 190 kHz | typ | 14 | 140002 | 73 | 75.7 | 10 | 62.26 | 4.8 |
| 190 kHz | typ | 15 | 150001 | 67 | 81.8 | 10 | 62.19 | -7.9 |
| 190 kHz | typ | 15 | 150002 | 53 | 79.3 | 10 | 62.42 | 8.6 |
| 190 kHz | slow | - | none | 54 | 74.8 | 10 | 55.88 | 14.2 |
| 190 kHz | slow | 7 | 70001 | 59 | 75.1 | 10 | 55.95 | 10.2 |
| 190 kHz | slow | 7 | 70002 |  | not measured, timed out | | | |
| 190 kHz | slow | 11 | 110001 |  | not measured, timed out | | | |
| 190 kHz | slow | 11 | 110002 |  | not measured, timed out | | | |
| 190 kHz | slow | 12 | 120001 | 72 | 70.8 | 10 | 55.66 | -3.4 |
| 190 kHz | slow | 12 | 120002 | 40 | 73.4 | 10 | 56.08 | 3.9 |
| 190 kHz | slow | 13 | 130001 | 60 | 71.6 | 10 | 55.66 | 4.2 |
| 190 kHz | slow | 13 | 130002 | 50 | 81.0 | 10 | 55.90 | 15.9 |
| 190 kHz | slow | 14 | 140001 | 42 | 74.0 | 10 | 56.26 | -5.9 |
| 190 kHz | slow | 14 | 140002 | 62 | 72.5 | 10 | 55.67 | -0.2 |
| 190 kHz | slow | 15 | 150001 | 54 | 78.7 | 10 | 55.87 | 14.4 |
| 190 kHz | slow | 15 | 150002 | 43 | 76.9 | 10 | 56.34 | 1.9 |
| 190 kHz | fast | - | none | 64 | 78.6 | 10 | 58.78 | 8.0 |
| 190 kHz | fast | 7 | 70001 |  | not measured, timed out | | | |
| 190 kHz | fast | 7 | 70002 | 76 | 79.5 | 10 | 58.95 | 3.3 |
| 190 kHz | fast | 11 | 110001 | 60 | 71.9 | 10 | 58.81 | 3.6 |
| 190 kHz | fast | 11 | 110002 | 78 | not measured, timed out | | | |
| 190 kHz | fast | 12 | 120001 | 81 | 71.3 | 10 | 59.13 | 3.0 |
| 190 kHz | fast | 12 | 120002 | 50 | 74.7 | 10 | 59.08 | -4.2 |
| 190 kHz | fast | 13 | 130001 | 70 | 73.4 | 10 | 58.92 | -5.2 |
| 190 kHz | fast | 13 | 130002 | 64 | 77.7 | 10 | 58.84 | 1.9 |
| 190 kHz | fast | 14 | 140001 | 49 | 77.9 | 10 | 58.99 | 4.3 |
| 190 kHz | fast | 14 | 140002 | 73 | 72.8 | 10 | 58.94 | 7.7 |
| 190 kHz | fast | 15 | 150001 | 66 | 82.3 | 10 | 58.82 | 0.1 |
| 190 kHz | fast | 15 | 150002 | 51 | 80.6 | 10 | 59.03 | -9.5 |
| 1.1 MHz | typ | - | none | 66 | 120.0 | 300 | 62.18 | 6.2 |
| 1.1 MHz | typ | 7 | 70001 | 71 | 107.8 | 1100 | 62.33 | -3.9 |
| 1.1 MHz | typ | 7 | 70002 |  | not measured, timed out | | | |
| 1.1 MHz | typ | 11 | 110001 |  | not measured, timed out | | | |
| 1.1 MHz | typ | 11 | 110002 |  | not measured, timed out | | | |
| 1.1 MHz | typ | 12 | 120001 | 82 | 106.9 | 1100 | 62.18 | 13.9 |
| 1.1 MHz | typ | 12 | 120002 | 51 | 110.4 | 1100 | 62.27 | 12.3 |
| 1.1 MHz | typ | 13 | 130001 | 72 | 110.1 | 1100 | 62.22 | -7.2 |
| 1.1 MHz | typ | 13 | 130002 | 64 | 119.8 | 1100 | 62.16 | 0.7 |
| 1.1 MHz | typ | 14 | 140001 | 53 | 100.5 | 1100 | 62.38 | -2.7 |
| 1.1 MHz | typ | 14 | 140002 | 73 | 104.0 | 1100 | 62.26 | 4.8 |
| 1.1 MHz | typ | 15 | 150001 | 67 | 119.2 | 300 | 62.19 | -8.0 |
| 1.1 MHz | typ | 15 | 150002 | 53 | 104.3 | 1100 | 62.42 | 8.6 |
| 1.1 MHz | slow | - | none | 54 | 106.2 | 100 | 55.88 | 14.6 |
| 1.1 MHz | slow | 7 | 70001 |  | not measured, timed out | | | |
| 1.1 MHz | slow | 7 | 70002 | 68 | not measured, timed out | | | |
| 1.1 MHz | slow | 11 | 110001 | 48 | 84.9 | 1100 | 55.89 | 1.1 |
| 1.1 MHz | slow | 11 | 110002 |  | not measured, timed out | | | |
| 1.1 MHz | slow | 12 | 120001 | 72 | stopped: Timestep too small; time = 0.00013625, timestep = 5.68181e-20: trouble with node "vref" | | | |
| 1.1 MHz | slow | 12 | 120002 | 40 | 103.7 | 1100 | 56.08 | 3.5 |
| 1.1 MHz | slow | 13 | 130001 | 60 | 99.0 | 1100 | 55.66 | 4.4 |
| 1.1 MHz | slow | 13 | 130002 | 50 | 106.7 | 100 | 55.90 | 17.1 |
| 1.1 MHz | slow | 14 | 140001 | 42 | 91.6 | 1100 | 56.26 | -5.7 |
| 1.1 MHz | slow | 14 | 140002 | 62 | 94.1 | 1100 | 55.67 | -0.4 |
| 1.1 MHz | slow | 15 | 150001 | 54 | 106.5 | 100 | 55.87 | 14.9 |
| 1.1 MHz | slow | 15 | 150002 | 43 | 95.5 | 1100 | 56.34 | 0.9 |
| 1.1 MHz | fast | - | none | 64 | 109.5 | 100 | 58.78 | 7.7 |
| 1.1 MHz | fast | 7 | 70001 | 66 | not measured, timed out | | | |
| 1.1 MHz | fast | 7 | 70002 | 76 | not measured, timed out | | | |
| 1.1 MHz | fast | 11 | 110001 | 60 | not measured, timed out | | | |
| 1.1 MHz | fast | 12 | 120001 | 81 | 107.1 | 100 | 59.13 | 3.1 |
| 1.1 MHz | fast | 12 | 120002 | 50 | 108.6 | 100 | 59.08 | -3.9 |
| 1.1 MHz | fast | 13 | 130001 | 70 | 108.2 | 100 | 58.92 | -5.0 |
| 1.1 MHz | fast | 13 | 130002 | 64 | 109.9 | 100 | 58.84 | 1.3 |
| 1.1 MHz | fast | 14 | 140001 | 49 | 102.1 | 1100 | 58.99 | 3.8 |
| 1.1 MHz | fast | 14 | 140002 | 73 | 105.0 | 1100 | 58.94 | 7.6 |
| 1.1 MHz | fast | 15 | 150001 | 66 | 108.3 | 100 | 58.82 | 0.0 |
| 1.1 MHz | fast | 15 | 150002 | 51 | 107.0 | 1100 | 59.03 | -8.4 |

The calls of seeds 7 and 11 started at `nice 19` beside a CI run, and 22 of their runs passed the psrr bench's 15 minutes for lack of CPU, or were ended by hand unfinished when the record had to stop, so they have no figure ("not measured" above), and one run of seed 11 never started. Seeds 12 to 15 ran at normal priority. Those 23 runs were not repeated.

Every sample that was measured is at least 66 dB, the design's margin, at every corner and ripple frequency: 83 mismatch samples and the nine plain runs. The lowest figures are 77.0 dB at 10 kHz (slow, sample 140002), 70.8 dB at 190 kHz (slow, sample 120001) and 84.9 dB at 1.1 MHz (slow, sample 110001). The cascoded reference took the 10 kHz line from about 60 dB to 77 to 83 dB (`notes/bias_supply_sensitivity.md`), and the filter at A1's mirror gate took the worst 190 kHz sample from 61 to 66 dB to above 70 dB (`notes/psrr_chopper_ripple.md`).

Two runs stopped with `timestep too small`: the ripple run of slow sample 150002 at 10 kHz at 156.25 us (node `det_source`), and slow sample 120001 at 1.1 MHz at 136.25 us (node `vref`). Both fall on the first step after a clock edge, the solver stop of `notes/channel_solver_stops.md`. The same samples finished at the other ripple frequencies, at 76.9 and 70.8 dB or more. The stops and the runs without a figure keep `psrr-seeds` open in `signoff/pending`.
