# Calibration with noise

The channel bench's offsets after trim carry no noise, because ngspice transients are noiseless. On silicon every strobe of the comparator also sees the input noise of the two 300 kOhm sources and the amplifier. `make cal-noise` runs the calibration logic `snica_cal` against the real-number model `snica_model` in Icarus with seeded input noise of the channel's density, and records the share of parts whose offset after trim lies within the specification's 30 uV. It is a model record outside CI. A stretch row of the `logic` bench (`cal_noise_share`) prints the same share for the first 40 parts at typ in every CI run.

## Running it

```
make cal-noise
```

The target reads each corner's model parameters from the model bench's runs in `build/model` (`MODEL_RUNS`), and runs the model bench at typ, slow and fast first where they are missing. It writes one line per corner and one per part outside 30 uV to `build/cal_noise/cal_noise.txt`. `CAL_NOISE_PARTS` sets the number of parts (1000).

## Parts

The parts are listed in `tests/cases/cal_noise_parts.txt`, which `make logic-cases` writes from a fixed seed.

| Quantity | Draw |
|---|---|
| Offset before trim | Normal, sigma 263 uV, the trim bench's larger offset sigma, applied at the detector input |
| Comparator offset | Normal, sigma 2.5 mV, the comparator's design sigma |
| Noise seed | The part's index plus one, passed to the model as `+noise_seed` |
| Noise density at the input (`noise_nv`) | `total_nv` of the noise bench: 80.3 nV/rtHz at typ and 77.7 at slow (commit f56e8b2), 89.2 at fast (`signoff sim signoff/snica.toml noise --corner fast -j 1`, commit 452bd2e), extracted core |

The offset after trim is taken from the final code and the null position, which the bench measures on the same model without noise. It is referred to the detector input.

## Results

These figures come from `make cal-noise` on commit 2ca89d9 with an empty `build/model`, so the target first ran the model bench at the same commit (block runs of the schematics with the extracted core). The same run on the parameters of commit 58ea16d, whose bandpass gain was about 1 % lower, gave the same shares and residuals.

| Corner | Inside 30 uV | Outside | Beyond the trim range | Worst of the others (uV) | Noise at the strobe (uV rms) |
|---|---|---|---|---|---|
| typ | 99.8 % | 2 | 0 | -31.5 | 12.5 |
| slow | 95.0 % | 50 | 1 | -48.0 | 21.1 |
| fast | 98.1 % | 19 | 0 | -44.6 | 18.8 |

Every part asserted `done` 552.5 us after `enable`, which the bench raises at a falling clock edge. The part beyond the trim range at slow (`noise_part_0377`, 1232 uV below zero at a trim zero of +182 uV) ends at code 0 as it should. The noise at the strobe was measured in a scratch testbench of the model held at its null code over 4000 periods, with the parameters of commit 58ea16d, and is not kept.

The typical corner holds all but two parts, which end 30.4 and 31.5 uV off. At the slow and fast corners the noise at the strobe is 1.5 to 1.7 times that at typ, because the detuned bandpass lowers the gain to the detector more than the noise. Strobes 10 us apart are correlated by 0.46 to 0.69, so a vote of five strobes averages little, and a wrong vote in one of the last four trials leaves the part one or two codes off. The cause is recorded in `doc/notes/calibration_noise_corners.md`, and the shortfall is listed in `signoff/pending`.
