# Channel runs that stopped at the slow corner and at clock edges

## What failed

With the cooled trim output cascoded and the extracted core in the channel, channel runs stopped with `timestep too small` again. The runs were `signoff sim signoff/snica.toml channel` with the deck of `ramp_timestep.md` (`method=gear`, `rshunt=1e12`):

| Run | Core | Stopped runs | Where |
|---|---|---|---|
| typ, plain and three samples (layout of commit dc762c0) | extracted | 1 of 4 | plain run at 125.25 us, "cause unrecorded" |
| slow, plain and three samples | extracted | 3 of 4 | plain at 125.25 us; samples 2 and 3 at 5.15 and 5.13 us, "cause unrecorded" |
| slow, plain and three samples | schematic | 1 of 4 | sample 2 at 490.005 us, "cause unrecorded" |
| typ, slow and fast with 10 pF on `vref` | extracted | 1 of 10 | slow sample 2 at 635.25 us |
| typ, slow and fast with `method=trap` | extracted | 2 of 9 | slow samples at 490.25 us |
| typ, slow and fast with `minbreak=1e-10` | extracted | 4 of 12 | every slow run, three of them in the supply ramp near 5.1 us |
| typ, slow and fast with `method=trap`, `abstol=1e-11` and 10 pF on `vref` (commit d5773f8) | extracted | 2 of 12 | typ sample 3 at 635.25 us and the slow plain run at 10.68 us, "cause unrecorded" |
| typ, slow and fast with 20 fF on `ckm` and `ckd` (commit 0f66b31) | extracted | 3 of 12 | slow plain at 490.25 us and sample 1 at 145.25 us (node `vref`), sample 3 at 10.71 us |
| typ, slow and fast, core with the common-mode loop brought out as two pins (commit 0a80d8b, `signoff run signoff/snica.toml`) | extracted | 5 of 12 | typ samples 2 and 3 and all three slow samples, at 10.44, 65.25 and 165.25 us |

The stops in the middle of a run fell on rising edges of the demodulator clock (x.25 us) or 5 ns after a logic clock edge, and the step then fell to 1.25e-19 s: the Newton iteration failed at every step size from the breakpoint on. The psrr bench, which has no supply ramp and no cosimulated logic, did not stop in any of its 27 runs at the three corners on the same design.

## Cause

Not isolated in full. A standalone copy of each stopped run (`ngspice -b run.sp` in a copy of its run folder, stopped a little after the failure) repeated each stop exactly. In those copies:

- `abstol=1e-11` ended all four stops whose cause was unrecorded (typ plain and slow plain at 125.25 us, slow samples 2 and 3 in the ramp). ngspice records no node when a device or code model, rather than a node voltage, keeps the iteration from converging. So the test that fails is on a current and not on a voltage. `itl4=50` and `gmin=1e-11` did not end the stop at typ.
- The schematic core's slow sample 2 with `abstol=1e-11` stopped instead at 10.66 us, just after the ramp, at node `vref`. It finished with 10 pF or 100 pF from `vref` to ground, with `rshunt=1e11` and with `vntol=1e-5`, and stopped again with `itl4=40`. `vref` feeds the DAC strings and the cooled output's reference through the bench's 1 kOhm, and the switch tree of the DAC leaves nodes that only leakage holds (`ramp_timestep.md`).
- `reltol=1e-4`, which the kit's users advise, ended the typ stop too, but one typ run then took 879 s of CPU against 1174 s for the first cut under the same load, a ratio of 0.75 against the limit of 0.40. It was not kept.

## Fix

The channel deck sets `abstol=1e-11` and decouples `vref` with 10 pF, as the reference pin of a chip would be. An absolute current tolerance of 10 pA leaves every node voltage to converge within `reltol` (1e-3) and `vntol` (1 uV), so it loosens no voltage that a figure reads. With both, `signoff run signoff/snica.toml` on commit 09d5f50 finished eleven of the twelve channel runs. The slow corner's mismatch sample 2 still stops at 635.25 us, a rising edge of the demodulator clock, with the cause unrecorded, as it did with the 10 pF alone. That is the third recorded attempt on this stop after the trap and minbreak runs above, so the run's two rows (`offset_trimmed`, `gain_mismatch`) stay in `signoff/pending` with the figures of the other eight runs. The psrr bench keeps its own settings, because it never stopped. A standalone copy of that run to 640 us, made after the sign-off run, finished with `method=trap` together with `abstol=1e-11` and the 10 pF, in 342 CPU seconds; it still stopped with `abstol=1e-10` (10.70 us), with 10 ns edges on `ckd` (105.25 us) and with the logic bridges' delays at 1 ns (635.25 us, node `vref`). Trap with both changes has not been run on the whole bench. What is left to try is to find the device or code model that keeps the iteration from converging at that edge, for example by removing the logic's bridges from a copy of the stopped run.

## Attempts after the fix

The whole bench was run again with two changes (`signoff sim signoff/snica.toml channel --corner typ,slow,fast -j 7`, and `-j 6` for the second), and both are in the table above. Neither was kept. Trap moved the stops rather than ending them, and the 20 fF of clock wiring, which had carried a copy of the typ run through 700 us with the sparse solver and a 200 ns step cap (a setting that otherwise stopped at 65.25 us), stopped three slow runs. Standalone copies of single runs (`ngspice -b run.sp` in a copy of the run folder, with the kit's `.spiceinit`) showed the following:

- Every stop in the middle of a run falls on the first nanosecond of a rising or falling edge of `ckd`, or in the first microsecond after the supply ramp. In the typ run, 11,400 of the 22,080 accepted time points are shorter than 1 ns, and they cluster in the first 10 ns of the four clock edges of each period.
- With the sparse solver in place of KLU (`.option sparse`), the slow sample 2 that stops in the sign-off run finished to 640 us. It took about 1.2 times KLU's CPU in the same conditions. It has not been run on the whole bench.
- With the time step capped at 200 ns instead of 100 ns, the typ run stopped at 495.251 us at node `ckd` with KLU, and at 65.25 us with the sparse solver.
- Replacing the logic with fixed sources ended the slow stop at 10.68 us under trap. So did keeping the bridges and driving the logic buffers from fixed sources. With the bridges' high level set to the supply instead of 1.2 V, the run passed 10.68 us, but the slow sample 2 under gear still stopped at 635.25 us.
- Running the transient a second time in the same deck after a stop, with another method, is not possible. After `reset`, the cosimulated logic does not start again, and the run hangs.

The stop is therefore still unexplained. It depends on the exact path of the solution, and the changes above moved it between runs rather than removing it. The two rows stay in `signoff/pending`.

The core was also redrawn once with the first stage's common-mode loop brought out as two pins (`cmo`, `cmi`) and joined in the parent, so that the loops bench could open the loop at the extracted core. It has the same devices and connections, and only that net is routed differently. With it, five of the twelve channel runs of the sign-off run stopped, all at the start of a `ckd` edge or just after the supply ramp, against one with the core of commit d5773f8. That change was withdrawn to keep the channel's coverage, and `modulator` and `first_stage` stay in the library's cells (`signoff/pending`, `core-cells`).


## Trace on held-out seeds

The stops were traced further in standalone copies of channel run folders made by `signoff sim signoff/snica.toml channel` at commit 2795454, where the deck left `trtol` at 1. The copies ran with the start-up file that `signoff` writes and one setting changed at a time. The held-out set is seed 31 (samples 310001 to 310006) at typ and slow, cut to 160 us, each run once with the supply ramp and once with the supplies at their final value from the start.

| Settings (all with the logic cosimulated unless named) | Runs | Stopped | Where |
|---|---|---|---|
| `trtol` 1, KLU, gear, `rshunt` 1e12, `abstol` 1e-11 (the deck of commit 2795454) | 24 | 5 | 72.50, 115.00, 125.25 (twice) and 145.25 us, and CI's slow plain run (not counted here) at 65.25 us |
| the same, logic and bridges replaced by fixed sources at code 64 | 14 | 2 | 65.25 us twice |
| the same with the sparse solver | 13 | 2 | 125.25 us twice |
| the same with `pivrel=1` (full partial pivoting at each factorization) | 7 | 2 | 25.25 and 115.00 us |
| the psrr deck's settings (trap, a 250 ns step cap, `trtol` 7, no `rshunt`, default `abstol`) | 18 | 8 | in or just after the ramp, and at 20.25 and 25.25 us |
| clocks from `tanh` sources with the same edges, which set no breakpoints | 24 | 24 | between 9.7 and 65 us, at the first edges |
| `trtol` 7 with the sparse solver, CI's own 12 runs to 700 us | 12 | 1 | typ sample 2 at 635.25 us |
| `trtol` 7, KLU (the deck of commit b8f2ed0), slow samples 210001 to 210012 of `make channel-seeds` to 700 us | 12 | 7 | 20.25 (twice), 65.25 (twice), 242.75, 280.00 and 555.25 us |
| the same with a 1 GOhm resistor from each stack node of the kit's NAND and NOR cells to its rail, in scratch copies of the cells | 12 | 5 | 65.25, 490.25, 495.25 and 635.25 us (twice) |

Every stop falls at a breakpoint of a clock edge or in the supply ramp, and the stop times repeat across samples that share a setting, because the step sequence is nearly the same. The last accepted point before each stop is an ordinary one. No node is outside the rails, and the run log of a stop with `ngdebug` set shows NaN at the first node that ngspice tests (`vref`, `det_source`), or the cause unrecorded.

The trigger was isolated in a copy of CI's slow plain run (`trtol` 1, KLU), which stops at 65.25 us after 80 s of CPU. With `stop at 65.25u` and `resume` in its control section, the run pauses at the accepted point on that breakpoint and then stops exactly as before. Any one of these, set at the pause, left the stop in place: `method=trap`, `reltol=1e-4`, `gmin` of 1e-10 or 1e-6, `abstol=1e-12`, `itl4` of 4 or 100 (100 also from the start), `maxord=1`, a 10 ns rise on `ckd`, and both clocks held at their present levels. So the Newton iteration fails on the first step after the breakpoint from a converged state, with no input moving, at every step size that ngspice tries, and no tolerance or step control takes part.

Two properties of ngspice 45 explain why the run can't recover once that first attempt fails. Its transient loop retries a failed step from the last Newton iterate, not from the accepted solution, and the kit's devices are OSDI models (PSP103, R3), which evaluate at that iterate instead of predicting from their stored states as the built-in models do. One diverged attempt therefore poisons every retry. Both linear solvers also keep the pivot order of the transient's first factorization for the whole run and re-pivot only when a pivot is exactly zero, so a pivot that has become small in the present state produces the same wrong solution at every step size. The breakpoint-free clocks show the first property from the other side: there every step that crossed an edge without a breakpoint failed and none recovered. The second is the remaining suspect for the first failure. It could not be tested further without changing the simulator, and no deck setting changed it.

## Decision

The channel deck keeps `trtol` at the analog value of 7. `trtol` 1 did not end the stops (CI's slow plain run stops at 65.25 us with it, and five of 24 held-out windows stopped), and it costs 1.8 times the CPU of a run. CI's 12 runs are then the runs of commit 09d5f50, and the slow mismatch sample 2 stops at 635.25 us. That stop, with the attempts above and those of the earlier sections, stays in `signoff/pending`. `make channel-seeds` records the held-out runs at all three corners with the deck as it is (`doc/channel_seeds.md`).

## Stop of the slow plain run under the sub-binary search

With the sub-binary search (commit 0f4456c and later), `.ci/run` on a fresh clone of commit 3e01bed stopped the slow plain run with `timestep too small` at 125.25 us, on the first step after a rising edge of `ckd`, with 434 `vmax` warnings from the resistors just before, as in the other stops. The run finished with the binary search of commit 8ab5628 (55.39 dB). The new search moves the code at other times (trials of 14, 12, 8 and 6 periods at first), so the step sequence of the run changed, and 125.25 us is 15 us into its second trial, after the first 32-code step. The other eleven runs stopped or finished as before: slow sample 2 still stops at 635.25 us. No setting was tried on this run, since the trace above found none that ends such stops without moving them to other runs, and the row `gain` is listed in `signoff/pending` with the figures of the other corners.

## Second split core

The split was drawn again at commit ffde413, this time so that the joined net is the one-track net of commit 46e03b6. The common-mode net keeps its route, and a gap of 0.3 um in its Metal3 track, 1 um left of the first load gate, separates `cmo` (the CMFB pair's drain and the diode) from `cmi` (the gates of the four load units). Every parent joins the two pins by giving them one net name, so no source, resistor or new node enters the deck. After the join, the extracted netlist is the netlist of commit 46e03b6 device for device and node for node. Only the capacitance of that net differs, by 13.7 aF less to `vss`, 1.6 aF less to `xa1_on` and 2.0 aF less to `xa1_ru1`, on 91 fF of wiring, and by a coupling of 47 aF across the gap, which the join shorts out. LVS and DRC of the core passed (`make lvs`, `make drc`).

The channel was run on that commit with CI's draw (`signoff sim signoff/snica.toml channel --corner typ --samples 3 -j 1`, `--corner slow --samples 2 -j 1` and `--corner fast --samples 3 -j 2`, extracted core). Five of the eleven runs stopped with `timestep too small`, against two of the same eleven in `.ci/run` of commit be8ad2f:

| Run | Split core, commit ffde413 | One-track core, commit be8ad2f |
|---|---|---|
| typ plain | stops at 13.21 us, node `vref` | 62.03 dB |
| typ sample 1 | stops at 165.25 us, node `vref` | 62.09 dB |
| typ sample 2 | 62.02 dB, -1.73 uV after trim | 62.02 dB, -1.73 uV |
| typ sample 3 | stops at 65.25 us, cause unrecorded | 61.99 dB |
| slow plain | stops at 9.69 us, cause unrecorded | stops at 125.25 us |
| slow sample 1 | 55.47 dB, 5.31 uV after trim | 55.47 dB, 5.31 uV |
| slow sample 2 | stops at 635.25 us, cause unrecorded | stops at 635.25 us, node `vref` |
| fast plain and samples 1 to 3 | 58.72 to 58.76 dB, -7.77 to -2.32 uV after trim | the same figures |

Slow sample 3 was not run. The runs that finished agree with CI within 0.02 uV. These runs were made with `modulator` also left out of the library's cells, which no channel deck uses.

Standalone copies of the typ plain run (`ngspice -b run.sp` with the start-up file that `signoff` wrote) separated the causes:

| Copy | Result |
|---|---|
| as run, split core | stops at 13.21 us after 14 s of CPU |
| split core with the capacitors of commit 46e03b6 (`cm` renamed `cmo`), pins joined as before | finishes with the figures of CI to every printed digit (62.0317 dB, 41.2943 uV before and 1.53605 uV after trim, code 66), in 562 s of CPU |
| split core without the 47 aF across the gap | stops at 13.21 us |
| CI's run folder of commit be8ad2f | passes 13.21 us |

So the pins and their join leave the solver's circuit as it was, and the 17 aF that the gap takes from the net moves the stops. Other gaps were drawn and extracted to look for one that keeps the net's capacitance (0.21 and 0.3 um wide, 1 to 40 um left of the first load gate). Each took 4 to 14 aF from `vss` and changed the coupling to other nets by up to 43 aF, so no drawn cut leaves the extraction unchanged.

The split core was withdrawn again (commit d398ad7), because its channel runs stop where those of the one-track core finish. The stops are the ones traced above, which depend on the exact path of the solution, and a change of 17 aF on one net of the core moved them. Splitting the core will only keep the channel's coverage once those stops are removed, not by a better cut.
