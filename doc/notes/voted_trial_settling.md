# Voted trials read before the slow corner settled

## What failed

The first cut of the sub-binary search gave each of its four voted trials 17 periods, with the first of its five strobes 8 periods after the code step. On the model with the slow corner's parameters, 9 of 978 threshold and flipped-decision cases of the `logic` bench ended one code from the best code. Each failure had a single strobe flipped in trial 4 or 5 (strobes 6 to 8 or 11 to 13) with the input 0.1 LSB from the trial's threshold. The typical and fast parameters passed every case.

The run was a scratch script around `snica.logic_bench.Bench` with the case list's `threshold` and `flip` lines, the model at a 250 ns step, and the parameters that `signoff sim signoff/snica.toml model --corner typ,slow,fast -j 1` wrote at commit 5bfd71f (model of commit b2d815a). No transistor run was involved.

## Cause

The Sallen-Key low-pass (Q near 0.7) and the detuned bandpass make the output overshoot a code step. After a 4-code step at the slow corner, the model's output is off by the following share of an LSB, counted in periods after the step:

| Periods | 6 | 8 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|
| Error (LSB) | -0.01 | +0.21 | +0.16 | +0.11 | +0.07 | +0.03 |

The first two strobes, at 8 and 10 periods, were still more than 0.1 LSB off, so they read wrong for an input 0.1 LSB from the threshold. One more flipped strobe then made three of five.

## Fix

The voted trials now wait according to the step before them: 19 periods after each 4-code step (first strobe at 10 periods), 17 after the 2-code step and 13 after the 1-code step. The unvoted trials keep 14, 12, 8 and 6 periods, so `done` still comes 108 periods after the start. The same 978 cases then passed on the typical, slow and fast parameters (commit 00136e2).
