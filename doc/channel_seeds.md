# Channel runs on held-out seeds

The channel bench was run outside CI on twelve mismatch samples that CI does not use, at every corner, to see whether its runs finish and whether the calibration holds on parts that the deck's settings were not chosen on. `make channel-seeds` runs `signoff sim signoff/snica.toml channel --corner typ,slow,fast --samples 12 --seed 21`, so sample k draws its mismatch with ngspice seed 210000 + k (CI's samples use seeds 1 to 3). The plain run of each corner is repeated with them. `snica/seed_record.py` wrote the table below from the run folders, reading each `post.log` and, for a run without figures, the line of its `run.log` where ngspice stopped.

## Runs on commit 5e54668

The cascoded reference and the filter at A1's mirror gate (commit 5e54668) changed the circuit, so the record was started again on that commit, with `signoff sim signoff/snica.toml channel -j 3 --corner typ,slow,fast --samples 4 --seed 21 --out build/channel_seeds/21b` on 2026-12-24, beside the crossings and the psrr seed record on the same 8 cores. It was ended by hand at 00:04 UTC for lack of time, while the first three slow samples were running, so only the plain runs and the four typ samples have a result. The fast samples, the other slow samples and samples 210005 to 210012 were not run on this commit. The wall times are long because the machine was loaded about three times over.

| Corner | Sample | Run | Gain (dB) | Settling (us) | Offset before (uV) | Offset after (uV) | Code | Done (us) | Power (uW) | Wall time (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | none | finished | 62.11 | 58.7 | 48 | 7.3 | 66 | 550 | 331 | 12.5 |
| typ | 210001 | finished | 62.07 | 58.7 | 1 | 0.9 | 64 | 550 | 330 | 20.3 |
| typ | 210002 | finished | 62.14 | 58.8 | -98 | 2.8 | 59 | 550 | 337 | 20.8 |
| typ | 210003 | finished | 62.13 | 58.8 | -74 | 8.2 | 60 | 550 | 335 | 21.2 |
| typ | 210004 | stopped at 15.17 us (cause unrecorded) |  |  |  |  |  |  |  |  |
| slow | none | finished | 55.71 | 64.0 | -185 | -4.9 | 55 | 550 | 223 | 13.3 |
| slow | 210001 | ended by hand unfinished |  |  |  |  |  |  |  |  |
| slow | 210002 | ended by hand unfinished |  |  |  |  |  |  |  |  |
| slow | 210003 | ended by hand unfinished |  |  |  |  |  |  |  |  |
| fast | none | finished | 58.69 | 46.4 | 9 | 9.1 | 64 | 550 | 540 | 13.1 |

Every run that finished meets the gain and offset limits. Typ sample 210004 still stops with `timestep too small`, at 15.17 us in place of 20.25 us, so the new circuit moved the stop and did not end it. The 12 channel runs of CI all finished on this commit (README), where slow sample 2 and the slow plain run had stopped before. The stops are chaotic in this sense, and a change of the circuit moves them between runs.

## Runs on commit b8f2ed0

The runs were made on commit b8f2ed0 with `make channel-seeds JOBS=4` on this machine (AMD EPYC, 8 cores) on 2026-12-24, with the core extracted and the other blocks as schematics. The 39 runs took 54 minutes and 211 CPU minutes, with other work on the machine. The wall time of each run is its own.

| Corner | Sample | Run | Gain (dB) | Settling (us) | Offset before (uV) | Offset after (uV) | Code | Done (us) | Power (uW) | Wall time (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | none | finished | 62.03 | 58.7 | 41 | 1.5 | 66 | 550 | 336 | 6.3 |
| typ | 210001 | finished | 62.04 | 58.8 | 345 | -3.1 | 81 | 550 | 335 | 6.5 |
| typ | 210002 | finished | 62.05 | 58.8 | 99 | -2.3 | 69 | 550 | 335 | 6.3 |
| typ | 210003 | finished | 62.08 | 58.7 | -131 | -8.4 | 58 | 550 | 346 | 5.8 |
| typ | 210004 | stopped at 20.25 us (cause unrecorded) |  |  |  |  |  |  |  |  |
| typ | 210005 | finished | 61.98 | 58.8 | -55 | 6.4 | 61 | 550 | 330 | 6.4 |
| typ | 210006 | finished | 62.04 | 58.8 | 130 | -11.2 | 71 | 550 | 334 | 6.4 |
| typ | 210007 | finished | 62.00 | 58.7 | -149 | -5.0 | 57 | 550 | 337 | 6.3 |
| typ | 210008 | finished | 62.04 | 58.8 | -212 | 10.0 | 53 | 550 | 340 | 6.3 |
| typ | 210009 | finished | 62.08 | 58.8 | -112 | -9.8 | 59 | 550 | 340 | 6.2 |
| typ | 210010 | stopped at 13.26 us (trouble with node "vref") |  |  |  |  |  |  |  |  |
| typ | 210011 | finished | 62.04 | 58.8 | -94 | 8.4 | 59 | 550 | 332 | 6.2 |
| typ | 210012 | finished | 62.08 | 58.8 | 186 | 2.9 | 73 | 550 | 338 | 6.5 |
| slow | none | finished | 55.39 | 63.9 | -179 | 5.3 | 55 | 550 | 222 | 6.6 |
| slow | 210001 | finished | 55.36 | 63.9 | 110 | 6.9 | 69 | 550 | 221 | 6.7 |
| slow | 210002 | stopped at 555.25 us (trouble with node "det_source") |  |  |  |  |  |  |  |  |
| slow | 210003 | finished | 55.53 | 63.9 | -337 | 8.4 | 47 | 550 | 230 | 6.9 |
| slow | 210004 | stopped at 20.25 us (cause unrecorded) |  |  |  |  |  |  |  |  |
| slow | 210005 | finished | 55.24 | 63.9 | -282 | 5.7 | 50 | 550 | 217 | 7.3 |
| slow | 210006 | finished | 55.37 | 63.9 | -96 | 6.2 | 59 | 550 | 221 | 7.0 |
| slow | 210007 | finished | 55.27 | 63.8 | -374 | -1.0 | 46 | 550 | 223 | 7.3 |
| slow | 210008 | stopped at 65.25 us (trouble with node "det_source") |  |  |  |  |  |  |  |  |
| slow | 210009 | stopped at 65.25 us (cause unrecorded) |  |  |  |  |  |  |  |  |
| slow | 210010 | stopped at 242.75 us (cause unrecorded) |  |  |  |  |  |  |  |  |
| slow | 210011 | stopped at 280.00 us (cause unrecorded) |  |  |  |  |  |  |  |  |
| slow | 210012 | stopped at 20.25 us (trouble with node "det_source") |  |  |  |  |  |  |  |  |
| fast | none | finished | 58.74 | 46.4 | 57 | -2.3 | 67 | 550 | 540 | 6.6 |
| fast | 210001 | finished | 58.72 | 46.5 | 364 | 7.9 | 82 | 550 | 539 | 7.4 |
| fast | 210002 | finished | 58.75 | 46.4 | 101 | 2.3 | 69 | 550 | 539 | 7.1 |
| fast | 210003 | finished | 58.72 | 46.4 | -149 | 8.0 | 56 | 550 | 553 | 6.9 |
| fast | 210004 | finished | 58.67 | 46.5 | -166 | -8.6 | 56 | 550 | 543 | 7.1 |
| fast | 210005 | finished | 58.72 | 46.5 | 8 | 8.0 | 64 | 550 | 533 | 6.6 |
| fast | 210006 | finished | 58.73 | 46.5 | 121 | 3.4 | 70 | 550 | 539 | 6.5 |
| fast | 210007 | finished | 58.77 | 46.5 | -151 | 8.2 | 56 | 550 | 541 | 6.4 |
| fast | 210008 | finished | 58.69 | 46.4 | -187 | 7.9 | 54 | 550 | 545 | 6.4 |
| fast | 210009 | finished | 58.70 | 46.4 | -113 | 5.3 | 58 | 550 | 544 | 6.6 |
| fast | 210010 | finished | 58.75 | 46.4 | -206 | 9.8 | 53 | 550 | 533 | 6.6 |
| fast | 210011 | finished | 58.71 | 46.4 | -37 | 2.3 | 62 | 550 | 536 | 6.6 |
| fast | 210012 | finished | 58.73 | 46.4 | 143 | 5.4 | 71 | 550 | 543 | 6.8 |

## Findings of the runs on commit b8f2ed0

Every run that finished meets the specification's limits on gain (54 to 63 dB) and on the offset after trim (+-30 uV). The largest offset after trim is 11.2 uV and the largest offset before trim is 374 uV, inside the +-1100 uV that the project row `offset_before_range` holds.

Nine of the 36 mismatch runs stopped with `timestep too small`: two of twelve at typ, seven of twelve at slow and none at fast. Each stop falls on the first step after a breakpoint of a clock edge (a rising `ckd` edge at x.25 us, a falling one at 242.75 us, a rising `ckm` edge at 280 us) or just after the supply ramp (13.26 us). `doc/notes/channel_solver_stops.md` traces them: from a converged state the Newton iteration fails on that first step at every step size, and ngspice can't recover, because it retries from the last iterate. The stops are listed in `signoff/pending` as `channel-stops`.

The stops gather at the cold corners. At slow (0 C) and typ (27 C), the series nodes inside the kit's NAND and NOR cells of the trim decoder and of the clock generators are held only by leakage whenever both devices of their stack are off, and their operating-point voltages move by 0.4 to 0.6 V between `rshunt` of 1e9, 1e12 and 1e15 (an operating-point copy of slow sample 210009). That was tested as a cause in copies of the twelve slow runs with a 1 GOhm resistor from each such node to its rail, added to scratch copies of the cells. Five of the twelve still stopped (samples 210001, 210003, 210005, 210006 and 210011, at 635.25, 490.25, 635.25, 495.25 and 65.25 us), against seven without the resistors, so those nodes are not the cause.
