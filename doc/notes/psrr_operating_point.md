# Transient operating point of the psrr bench

## What failed

`signoff` noted that an operating point of the psrr bench converged only by ngspice's transient fallback. In `signoff sim signoff/snica.toml psrr --corner typ --at fripple=10e3 -j 1` at commit 2795454 (extracted core, the plain run and mismatch samples 1 and 2), the ripple run of sample 1 at code 63 failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice then found the operating point with a 10 us transient. The nine plain runs at the three corners and ripple frequencies did not fall through, so the note came from the mismatch samples.

A standalone copy of each run folder, with the start-up file of the run and `op` alone, repeated the failure. Over the even codes from 40 to 90 at each corner, for the plain run and the samples of seeds 1, 2 and 7, 3 of 390 operating points fell through: slow sample 1 at code 66 and slow sample 70001 at codes 68 and 70. Typ sample 1 fell through at codes 63 and 102 as well.

## Cause

The direct Newton iteration never converges in this bench, because the matrix at the zero starting point is singular. Every operating point therefore runs dynamic gmin stepping. With `set ngdebug`, nearly every one of them met a singular matrix and `node vref is nan` in the step from a gmin of 1.7e-8 to about 5e-9. Usually ngspice stepped back and went on, but in the failing cases every later gmin step and the source stepping failed as well.

The gmin load was emulated with `.option rshunt` from 30 MOhm to 10 GOhm in the failing case at slow, sample 1, code 66. At 30 MOhm the many internal nodes behind the detector's 300 kOhm pulled `det` down from 0.197 to 0.145 V, and the trim node, which is held only through the 4.8 MOhm of Rf, fell to 0.046 V. The two inputs of the first stage were still 14 mV apart at 100 MOhm and 5 mV apart at 300 MOhm, so the first stage crossed its whole transfer curve as gmin fell. Between 130 and 160 MOhm its booster gate `xa1_gk1` jumped from 0.06 to 0.62 V, a fold in the path at the gmin where the matrix turned singular.

The other suspects did not carry the failure. Nodesets on the comparator latch, the tie cell, the DAC outputs, `vcm` or `vref` act only on the first Newton attempt, which fails anyway, and each of them only moved the failures to other codes. Ideal resistors in place of the kit's rppd and rhigh kept the NaN, so it does not come from the resistor model. A 1 us supply ramp in place of the operating point stopped with `timestep too small` at `vref` where the ramp met the first clock edge, and after a 10 us ramp at typ the output took about 80 us to settle, because the cascode bias `pcs` of the cooled trim output is charged through a small current. That would have cost about 60 us in each run.

## Fix

The bench holds `det` and the trim node at the detector return with `.ic v(det)=0.197 v(xdut.trim)=0.197`. Over the plain runs `det` lies between 0.1967 and 0.1972 V and the trim node within about 0.5 mV of it over the codes from 40 to 90. ngspice holds an `.ic` node in every gmin and source step of the transient's operating point, where a `.nodeset` acts only on the first attempt, and it releases both nodes at the start of the transient, a microsecond before the first clock edge.

With both nodes held, the rshunt sweep of the failing case moved by less than 60 mV between steps and showed no jump. About half of the operating points still meet one NaN near a gmin of 5e-9 and recover from it. Over the same 390 standalone operating points none fell through, and neither did the five failing cases above. Over the odd codes from 41 to 89 one of 375 still did, slow sample 70002 at code 55, which was not run without the fix. The fix therefore makes the fallback rarer but does not rule it out, and the NaN that remains near a gmin of 5e-9 has no identified source. Its likeliest sources are nodes that only leakage holds, inside the kit gates of the DAC's decoder and the tie cell, which move by hundreds of millivolts once gmin falls below 1e-9 (`trim_bench_core_load.md` saw `node vref is nan` come from the same gates). Holding those nodes with `.ic` at typ values made the fallback more frequent, because their values change with the code and the corner.

The released nodes settle to their own values, a few tenths of a millivolt apart, and the channel's start-up tail from that step still moves the dark output read from 35 to 40 us of the trim run. The gain of the trim run moves with it, and so does every rejection figure, since the line amplitudes move by at most 0.004 dB. The codes and worst lines do not change.

## Runs

The table comes from `signoff sim signoff/snica.toml psrr --corner typ,slow,fast --samples 0 --at fripple=10e3,190e3,1.1e6 -j 2`, plain runs with the extracted core, at commit 2795454 before and commit fcdfe34 after, on 2026-12-24. No run of either set fell through to the transient operating point.

| Ripple | Corner | Code | Rejection before (dB) | Rejection after (dB) | Gain before (dB) | Gain after (dB) | Worst line (kHz) | Residual after (uV) |
|---|---|---|---|---|---|---|---|---|
| 10 kHz | typ | 66 | 63.810 | 63.804 | 62.108 | 62.102 | 10 | 0.46 |
| 10 kHz | slow | 55 | 61.477 | 61.417 | 55.614 | 55.555 | 10 | 4.43 |
| 10 kHz | fast | 67 | 60.107 | 60.111 | 58.862 | 58.865 | 10 | -2.75 |
| 190 kHz | typ | 66 | 73.435 | 73.430 | 62.108 | 62.102 | 10 | 0.41 |
| 190 kHz | slow | 55 | 69.988 | 69.924 | 55.614 | 55.555 | 10 | 4.41 |
| 190 kHz | fast | 67 | 73.683 | 73.687 | 58.862 | 58.865 | 10 | -2.97 |
| 1.1 MHz | typ | 66 | 119.523 | 119.517 | 62.108 | 62.102 | 300 | 0.42 |
| 1.1 MHz | slow | 55 | 103.345 | 103.285 | 55.614 | 55.555 | 100 | 4.64 |
| 1.1 MHz | fast | 67 | 108.830 | 108.832 | 58.862 | 58.865 | 100 | -2.87 |

The nine runs took 1115 CPU seconds before and 887 after, started at different times while other runs loaded the machine, so the difference is not a measured saving.

`signoff sim signoff/snica.toml psrr --corner slow --samples 2 --seed 7 --at fripple=190e3 -j 2` at commit fcdfe34 gave 69.924 dB for the plain run and 66.788 dB for sample 70002 (code 57), against 69.988 and 66.833 dB at commit 2795454. Sample 70001 (code 66) stopped with `timestep too small` at node `vref` at 156.25 us of its ripple run, on a rising edge of the demodulator clock, at both commits. That stop is not caused by the operating point and is not fixed here. None of these runs fell through to the transient operating point.

`signoff sim signoff/snica.toml psrr --corner typ,slow,fast --samples 2 --at fripple=10e3,190e3,1.1e6 -j 2` at commit fcdfe34 ran the 27 runs that the sign-off run makes, the plain run and samples 1 and 2 at each corner and frequency. None of them fell through to the transient operating point. The mismatch samples gave 60.076 dB at worst (fast, 10 kHz, sample 1). At typ and 10 kHz, samples 1 and 2 gave 63.786 to 63.876 dB at codes 63 and 64, against 63.786 to 63.874 dB in the first run above, whose sample 1 had fallen through.
