# Supply rejection with mismatch

The psrr bench trims each mismatch sample before it applies the ripple, because an untrimmed sample can drive the channel's output into clipping. Its first run lasts 110 us at code 64 without ripple. It stops at 40 us, reads the dark output from 35 to 40 us, and then steps the detector by 300 uV with the sign that drives the output towards zero, so that both readings stay linear. The output 65 to 70 us after the step gives the gain and the code, since the trim is linear (20 uV a step at the input, the output falling as the code rises). The second run lasts 190 us at that code with a 10 mV sine on the supply, and the post reads the worst output line at the ripple frequency and at its beats with the first seven chopper harmonics from 90 to 190 us (whole 10 kHz cycles), divided by the gain of the first run. The first 90 us let the start-up of the channel settle (`notes/psrr_startup_tail.md`). The post fails when the ripple run is more than two steps from zero, because its figure would then not be that of a trimmed part.

CI holds two samples at each corner and ripple frequency against the specification's 60 dB (project row `psrr_mismatch`). More seeds are run outside CI with

```
make psrr-seeds PSRR_SEEDS="11 12"
```

which runs two samples of each seed at every corner and ripple frequency.

## Results

The table below comes from `make psrr-seeds JOBS=4` (seeds 11 and 12) at commit 3b18715 on 2026-12-23, in runs that ended between 23:18 UTC and 00:20 UTC. Each make step is `signoff sim signoff/snica.toml psrr -j 4 --corner typ,slow,fast --samples 2 --seed SEED --at fripple=RIPPLE`. The core is simulated from its extracted layout and the other blocks from their schematics. The runs of seed 11 also made the plain run without mismatch, listed as sample "none". The same runs of seed 12 repeated those plain runs exactly and are not listed again. Seed 7 was not run again.

The core of commit 3b18715 brought the first stage's common-mode loop out as two pins, joined in the parent. That change was withdrawn afterwards, and the design returned to the core of commit d5773f8, which has the same devices and connections and ties that net inside. These runs were not repeated on the core of commit d5773f8. The sign-off run's own two samples at each corner and frequency are in the README.

| Ripple | Corner | Seed | Sample | Code | Rejection (dB) | Worst line (kHz) | Gain (dB) | Residual (uV) |
|---|---|---|---|---|---|---|---|---|
| 10 kHz | typ | 11 | none | 66 | 63.8 | 10 | 62.11 | 0.5 |
| 10 kHz | typ | 11 | 110001 | 68 | 63.7 | 10 | 62.14 | -3.7 |
| 10 kHz | typ | 11 | 110002 | 76 | 63.9 | 10 | 62.27 | -2.4 |
| 10 kHz | slow | 11 | none | 55 | 61.5 | 10 | 55.63 | 4.4 |
| 10 kHz | slow | 11 | 110001 | 57 | 61.4 | 10 | 55.65 | 6.3 |
| 10 kHz | slow | 11 | 110002 | 64 | 61.3 | 10 | 55.43 | 3.0 |
| 10 kHz | fast | 11 | none | 67 | 60.1 | 10 | 58.86 | -2.7 |
| 10 kHz | fast | 11 | 110001 | 68 | 60.0 | 10 | 58.80 | -5.7 |
| 10 kHz | fast | 11 | 110002 | 78 | 60.4 | 10 | 58.99 | 7.3 |
| 190 kHz | typ | 11 | none | 66 | 73.5 | 10 | 62.11 | 0.4 |
| 190 kHz | typ | 11 | 110001 | 68 | 69.9 | 10 | 62.14 | -3.7 |
| 190 kHz | typ | 11 | 110002 | 76 | 71.0 | 10 | 62.27 | -2.4 |
| 190 kHz | slow | 11 | none | 55 | 70.1 | 10 | 55.63 | 4.4 |
| 190 kHz | slow | 11 | 110001 | 57 | 66.1 | 10 | 55.65 | 6.3 |
| 190 kHz | slow | 11 | 110002 | 64 | 66.1 | 10 | 55.43 | 2.9 |
| 190 kHz | fast | 11 | none | 67 | 74.0 | 10 | 58.86 | -3.0 |
| 190 kHz | fast | 11 | 110001 | 68 | 70.0 | 10 | 58.80 | -5.9 |
| 190 kHz | fast | 11 | 110002 | 78 | 67.7 | 10 | 58.99 | 7.1 |
| 1.1 MHz | typ | 11 | none | 66 | 118.7 | 100 | 62.11 | 0.4 |
| 1.1 MHz | typ | 11 | 110001 | 68 | 102.6 | 1100 | 62.14 | -3.7 |
| 1.1 MHz | typ | 11 | 110002 | 76 | 91.8 | 1100 | 62.27 | -2.4 |
| 1.1 MHz | slow | 11 | none | 55 | 103.4 | 100 | 55.63 | 4.6 |
| 1.1 MHz | slow | 11 | 110001 | 57 | 93.0 | 1100 | 55.65 | 6.5 |
| 1.1 MHz | slow | 11 | 110002 | 64 | 81.6 | 1100 | 55.43 | 4.0 |
| 1.1 MHz | fast | 11 | none | 67 | 110.0 | 100 | 58.86 | -2.9 |
| 1.1 MHz | fast | 11 | 110001 | 68 | 104.6 | 1100 | 58.80 | -5.8 |
| 1.1 MHz | fast | 11 | 110002 | 78 | 93.3 | 1100 | 58.99 | 6.3 |
| 10 kHz | typ | 12 | 120001 | 71 | 63.8 | 10 | 62.09 | -5.6 |
| 10 kHz | typ | 12 | 120002 | 47 | 64.2 | 10 | 62.39 | 5.3 |
| 10 kHz | slow | 12 | 120001 | 59 | 61.2 | 10 | 55.27 | 1.1 |
| 10 kHz | slow | 12 | 120002 | 38 | 62.0 | 10 | 56.20 | -10.2 |
| 10 kHz | fast | 12 | 120001 | 74 | 60.4 | 10 | 59.00 | -1.0 |
| 10 kHz | fast | 12 | 120002 | 46 | 60.2 | 10 | 59.06 | -7.0 |
| 190 kHz | typ | 12 | 120001 | 71 | 71.3 | 10 | 62.09 | -5.6 |
| 190 kHz | typ | 12 | 120002 | 47 | 75.5 | 10 | 62.39 | 5.2 |
| 190 kHz | slow | 12 | 120001 | 59 | 68.4 | 10 | 55.27 | 1.1 |
| 190 kHz | slow | 12 | 120002 | 38 | 73.6 | 10 | 56.20 | -10.3 |
| 190 kHz | fast | 12 | 120001 | 74 | 70.7 | 10 | 59.00 | -1.2 |
| 190 kHz | fast | 12 | 120002 | 46 | 71.1 | 10 | 59.06 | -7.2 |
| 1.1 MHz | typ | 12 | 120001 | 71 | 106.8 | 1100 | 62.09 | -5.6 |
| 1.1 MHz | typ | 12 | 120002 | 47 | 117.9 | 1100 | 62.39 | 5.3 |
| 1.1 MHz | slow | 12 | 120001 | 59 | 96.6 | 1100 | 55.27 | 1.9 |
| 1.1 MHz | slow | 12 | 120002 | 38 | 104.2 | 100 | 56.20 | -10.7 |
| 1.1 MHz | fast | 12 | 120001 | 74 | 108.1 | 1100 | 59.00 | -1.7 |
| 1.1 MHz | fast | 12 | 120002 | 46 | 109.5 | 100 | 59.06 | -6.7 |

Every sample meets 60 dB. The 10 kHz line sets the figure at every corner, with and without mismatch, and mismatch moves it by at most 0.5 dB. The lowest figure is 60.0 dB (60.003 dB, fast corner, 10 kHz ripple, sample 110001), which leaves no margin. That line comes from the cooled trim output's supply coupling through the bias voltage `pb` (`notes/trim_supply_coupling.md`), which is common to every sample. At 190 kHz the worst line is the 10 kHz beat of the ripple with the chopper, and mismatch moves it by -6.3 to +3.5 dB against the plain run, to 66.1 dB at worst. At 1.1 MHz every sample gives at least 81.6 dB. No run stopped.
