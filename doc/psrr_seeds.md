# Supply rejection with mismatch

The psrr bench trims each mismatch sample before it applies the ripple, because an untrimmed sample can drive the channel's output into clipping. Its first run lasts 110 us at code 64 without ripple. It stops at 40 us, reads the dark output from 35 to 40 us, and then steps the detector by 300 uV with the sign that drives the output towards zero, so that both readings stay linear. The output 65 to 70 us after the step gives the gain and the code, since the trim is linear (20 uV a step at the input, the output falling as the code rises). The second run lasts 190 us at that code with a 10 mV sine on the supply, and the post reads the worst output line at the ripple frequency and at its beats with the first seven chopper harmonics from 90 to 190 us (whole 10 kHz cycles), divided by the gain of the first run. The first 90 us let the start-up of the channel settle (`notes/psrr_startup_tail.md`). The post fails when the ripple run is more than two steps from zero, because its figure would then not be that of a trimmed part.

CI holds two samples at each corner and ripple frequency against the specification's 60 dB (project row `psrr_mismatch`). More seeds are run outside CI with

```
make psrr-seeds PSRR_SEEDS="11 12"
```

which runs two samples of each seed at every corner and ripple frequency.

## Results

Seeds 7, 11 and 12 have not been run with this bench or on the merged design. The table below is the last record, made with the bench of commit 4ee6f20 (a 100 us trim run with the step at 30 us and a 150 us ripple run read from 50 to 150 us), before the two-level DAC, the cooled trim output and the quieter first stage were merged. Its figures above about 110 dB may be set by the start-up tail that the old window read, rather than by ripple. Every figure comes from the schematic, in runs on 2026-12-23 between 06:45 and 07:40 UTC with the psrr deck of commit 4ee6f20 (unchanged through aff7dfa) of `signoff sim signoff/snica.toml psrr -j 1 --corner CORNER --samples 2 --seed 7 --at fripple=RIPPLE`, one run for each corner and ripple frequency. Each run also made the plain run without mismatch, listed as sample "none".

| Ripple | Corner | Sample | Code | Rejection (dB) | Worst line (kHz) | Gain (dB) | Residual (uV) |
|---|---|---|---|---|---|---|---|
| 10 kHz | typ | 70001 | 64 | 119.0 | 10 | 61.09 | 9.3 |
| 10 kHz | typ | 70002 | 64 | 115.9 | 10 | 61.13 | -3.9 |
| 10 kHz | typ | none | 64 | 118.3 | 10 | 61.16 | -0.0 |
| 10 kHz | slow | 70001 | 65 | 91.9 | 10 | 55.89 | -3.4 |
| 10 kHz | slow | 70002 | 64 | 92.0 | 10 | 55.92 | -7.1 |
| 10 kHz | slow | none | 64 | 92.7 | 10 | 55.95 | -0.4 |
| 10 kHz | fast | 70001 | 65 | 94.9 | 10 | 56.44 | 1.5 |
| 10 kHz | fast | 70002 | 64 | 91.8 | 10 | 56.53 | -1.5 |
| 10 kHz | fast | none | 64 | 95.1 | 10 | 56.50 | 7.1 |
| 190 kHz | typ | 70001 | 64 | 76.0 | 10 | 61.09 | 9.3 |
| 190 kHz | typ | 70002 | 64 | 78.6 | 10 | 61.13 | -3.9 |
| 190 kHz | typ | none | 64 | 125.6 | 190 | 61.16 | -0.0 |
| 190 kHz | slow | 70001 | 65 | 72.4 | 10 | 55.89 | -3.4 |
| 190 kHz | slow | 70002 | 64 | 74.9 | 10 | 55.92 | -7.1 |
| 190 kHz | slow | none | 64 | 113.5 | 190 | 55.95 | -0.4 |
| 190 kHz | fast | 70001 | 65 | 74.3 | 10 | 56.44 | 1.5 |
| 190 kHz | fast | 70002 | 64 | 75.9 | 10 | 56.53 | -1.4 |
| 190 kHz | fast | none | 64 | 109.4 | 190 | 56.50 | 7.1 |
| 1.1 MHz | typ | 70001 | 64 | 94.8 | 1100 | 61.09 | 9.3 |
| 1.1 MHz | typ | 70002 | 64 | 118.3 | 1100 | 61.13 | -3.9 |
| 1.1 MHz | typ | none | 64 | 122.7 | 300 | 61.16 | -0.0 |
| 1.1 MHz | slow | 70001 | 65 | stopped at 136.25 us | | 55.89 | |
| 1.1 MHz | slow | 70002 | 64 | 103.1 | 100 | 55.92 | -7.1 |
| 1.1 MHz | slow | none | 64 | 104.5 | 100 | 55.95 | -0.4 |
| 1.1 MHz | fast | 70001 | 65 | 95.4 | 1100 | 56.44 | 1.4 |
| 1.1 MHz | fast | 70002 | 64 | 101.1 | 100 | 56.53 | -1.5 |
| 1.1 MHz | fast | none | 64 | 101.0 | 100 | 56.50 | 7.1 |

The lowest figure with mismatch is 72.4 dB (slow corner, 190 kHz ripple, sample 70001), 12.4 dB above the limit. At 190 kHz every mismatch sample's worst line is the 10 kHz beat of the ripple with the chopper, which the plain runs reject by 35 to 50 dB more, so mismatch sets this figure.

Sample 70001 at the slow corner with 1.1 MHz ripple stopped with `timestep too small` on node `det_source` at 136.25 us, the start of a demodulator clock edge, in its ripple run (see `slow_corner_steps.md`). Its trim run had finished and chosen code 65. The deck now caps the step of the ripple run at 50 ns, and with that cap the same sample gave 86.3 dB (a scratch copy of the deck, schematic). The other figures above come from the uncapped ripple run and were not repeated with the cap. `make psrr-seeds` with seed 11 was started and stopped before it gave a figure, so seeds 11 and 12 have not been run.
