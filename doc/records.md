# Records of runs

These are the records of earlier runs, kept with the commit, command and machine that made each figure. The datasheet (`doc/datasheet.md`) holds the figures of the last sign-off run and is rebuilt by `make datasheet`.

## Sign-off run at commit 09d5f50

These figures come from `signoff run signoff/snica.toml` and `signoff run signoff/core.toml` on commit 09d5f50, on this machine (AMD EPYC, 8 cores) on 2026-12-23. Most benches simulate the core (modulator and first stage) from its drawn layout, extracted with capacitance only, and every other block from its schematic netlist. `signoff` labels these rows "schematic" because most of the channel still is. The first-stage row comes from the extracted core alone. The channel bench runs the whole channel with the calibration logic as RTL. The offset rows use three fixed-seed mismatch samples at each corner, and the gain rows also hold the plain run.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| Channel gain at 300 uV (dB) | 54 to 63 | 62.0 | 55.4 | 58.7 | met |
| Gain of the mismatch runs (dB) | 54 to 63 | 62.0 to 62.1 | 55.3, 55.5, no value | 58.7 to 58.8 | one run stopped, pending |
| Offset after trim (uV), 3 samples | +-30 | -1.5, -1.7, 0.1 | 5.3, no value, 3.3 | -7.3, -4.7, -7.8 | one run stopped, pending |
| Offset before trim (uV), 3 samples | -1100 to 1100 | 100, -208, -387 | -137, no value, -610 | 91, -182, -341 | one run stopped, pending |
| Trim code, plain run and 3 samples | | 66; 69, 54, 45 | 55; 57, none, 34 | 67; 69, 55, 47 | |
| Calibration done after enable (us) | at most 600 | 550 | | | met |
| Power (uW) | at most 350 at typ | 336 | 221 to 227 | 539 to 547 | met |
| Input noise at 200 kHz (nV/rtHz) | at most 40 (stretch 25) | 38.3 | 38.9 | | met, second attempt |
| Supply rejection, worst line (dB) | at least 60 | 63.8 | 61.5 | 60.1 | met |
| Supply rejection with mismatch, 2 samples (dB) | at least 60 | 63.8 | 61.4 | 60.1 | met |
| Bandpass loop gain at 200 kHz | at least 10 | | 16.4 | | met |
| Phase margin, bandpass, low-pass, CMFB, trim output (deg) | at least 45 | 109, 80, 61, 72 | 108, 80, 63, 72 | 110, 79, 60, 77 | met |
| Start-up after the supply ramp (us) | at most 100 | 0.37 | 0.38 | 0.37 | met |
| Comparator offset sigma, 20 samples (mV) | at most 5 (design 2.5) | 1.71 | 1.57 | 1.96 | met |
| Trim output offset sigma, 20 samples (uV) | at most 300 | 169 | 171 | 165 | met, second attempt |
| Trim output resistance, plain run (kOhm) | 270 to 330 | 271.0 | 329.4 | 280.4 | |
| Trim output resistance, 20 samples (kOhm) | 270 to 330 | 267.7 to 274.6 | 324.1 to 334.5 | 278.0 to 283.6 | missed, pending |
| Trim steps over 128 codes, 20 samples (LSB) | 0.9 to 1.1 | 0.978 to 1.031 | 0.969 to 1.044 | 0.971 to 1.024 | met |
| First-stage gain, core bench (dB) | 35 to 39 | 36.6 | 35.5 | 37.5 | met on the extracted layout |
| Settling of the 300 uV step to 1 % (us) | | 58.7 | 63.9 | 46.4 | |

The benches differ in the netlist that stands for the drawn part of the channel. `signoff` puts the extraction of `core` wherever a deck holds `core`, because `signoff/snica.toml` gives it a layout, and it keeps `modulator` and `first_stage` in the library's cells as schematics for the two benches that need them (`core-cells` in `signoff/pending`).

| Bench | Drawn part simulated as |
|---|---|
| `channel`, `psrr` | Extracted `core`, inside `snica` |
| `noise`, `startup` | Extracted `core` |
| `loops` | Schematic `first_stage`, whose common-mode loop is opened at its pins, and extracted `core` as the load of the trim output's loop |
| `trim` | Schematic `modulator` as the load of the trim node, with two capacitors for the first stage's gates |
| `comparator` | Neither, the comparator alone |
| `core` (`signoff/core.toml`) | Extracted `core` |

The slow corner's mismatch sample 2 stops with `timestep too small` at 635.25 us, so it gives no gain and no offset, and `snica.toml` lists its three rows in `signoff/pending` (`doc/notes/channel_solver_stops.md`). The other eight runs keep the offset before trim within 610 uV, inside the +-1100 uV that the trim range of +-1.28 mV covers. The row on the trim output's resistance has since been made to hold the trim bench's 20 mismatch samples. On the same trim circuit at commit d72d704 (`signoff sim signoff/snica.toml trim --corner typ,slow,fast --samples 20 -j 2`, schematic), 13 of its 60 samples fall outside the band, so it is listed in `signoff/pending` (`doc/notes/trim_rout_spread.md`). At this commit, before the bias reference was cascoded, the supply rejection was set by the 10 kHz line at every corner, and it held only 0.08 dB of margin at fast. That line came from the cooled trim output: the bias voltage `pb` of its tail moved with the supply, and its gate sits ahead of the modulator, so the ripple there was amplified like the detector (in a scratch copy of the psrr deck at commit d5773f8, with the core extracted and the trim output and its own copy of the bias on a clean supply, the fast 10 kHz figure rose to 98.7 dB). Its own rejection missed the 66 dB of its design table (`signoff/pending`, `trim-output-table`, `doc/notes/trim_supply_coupling.md`). Two more mismatch seeds hold 60 dB at every corner and frequency, at 60.0 dB at worst (`doc/psrr_seeds.md`), and the crossings of the corners are recorded in `doc/crossings.md`. The noise of the trim node at 1 kHz is 62 nV/rtHz at typ (`trim_nv_1k`, `make noise`), which the 200 kHz figure does not show. In these runs some operating points of the psrr bench converged only through ngspice's transient fallback, which `signoff` noted. The bench now holds the detector and trim nodes at the detector return while the operating point is found, and none of its 27 runs fell through, but one of 765 standalone operating points over the codes, corners and samples still did. Its plain rejection figures moved by -0.06 dB at slow and by less than 0.01 dB at typ and fast (`doc/notes/psrr_operating_point.md`), and the table above was not run again. The last lines of these runs were `SIGNOFF FAIL` for `snica.toml`, before the stopped run was listed, and `SIGNOFF PASS` for `core.toml`. `.ci/run` on fresh clones of commits a5b2210 and 674f0bc with an empty HOME then gave the same channel figures and the same stopped run, and ended `SIGNOFF PASS` for `core.toml` and `SIGNOFF OPEN` for `snica.toml`. The design is not signed off: the model, the logic's bench and flow, the datasheet and three of the four planted faults are not built yet, and `signoff/pending` lists each of them.

## Design figures

In the run of the table above, `amplifier_nv` (25.5 nV/rtHz at typ) leaves out the trim path, and the difference from `input_nv` (37.0) is the cooled trim output's 27 nV/rtHz. The channel deck's 10 pF on `vref` and its `abstol` of 10 pA ended its solver stops at the slow corner in all but one run (`doc/notes/channel_solver_stops.md`).

The core measures 49,251 um² (`signoff run signoff/core.toml`). The C-only extraction (`make pex`) gives 78.9 fF of wiring on `inp` and 70.1 fF on `inn`. Added to the schematic's 216, 211 and 232 fF a side at typ, slow and fast (`doc/notes/first_stage_input_capacitance.md`), A1's input comes to about 295, 290 and 311 fF on `inp` and 286, 281 and 302 fF on `inn`. These are sums of the two figures, not measured ones, and at fast both sides pass the plan's bound of 0.3 pF by 2 to 11 fF, 15 fF of it from the `vss` track beside `inp`. The bound stands for a loss of about 0.4 dB of gain on the 300 kOhm source, which the gain rows measure directly on the extracted core.

## CPU time

The budget is a ratio to the first cut (commit 1542cb0), measured side by side on one machine, because machines of this kind differ in speed by about 2.5 times. Each pair below was started together on this machine (AMD EPYC, 8 cores, KVM) on 2026-12-23 with `/usr/bin/time` around `signoff sim signoff/snica.toml BENCH --corner typ --samples 0 -j 1` (psrr with `--at fripple=190e3`), while other benches loaded the machine. The figures are user plus system seconds of one run, with the core extracted in this design's runs.

| Bench | First cut | This design | Ratio | Limit |
|---|---|---|---|---|
| `channel`, one plain run at typ, commit d5773f8 (21:30 UTC) | 1588.6 s (0.84 ms) | 648.8 s (0.70 ms) | 0.408 | 0.40 |
| `channel`, one plain run at typ, commit 154f08d (22:42 UTC) | 1582.6 s | 671.1 s | 0.424 | 0.40 |
| `psrr`, one plain run at typ, 190 kHz ripple, commit d5773f8 (22:09 UTC) | 333.1 s (0.35 ms) | 138.2 s (0.30 ms in two runs) | 0.415 | 0.40 |
| `psrr`, the same, commit 154f08d (22:42 UTC) | 400.9 s | 160.0 s | 0.399 | 0.40 |
| `channel`, one plain run at typ, commit b8f2ed0 (2026-12-24, 08:17 UTC) | 984.1 s | 371.3 s | 0.377 | 0.40 |

Commits d5773f8 and 154f08d have the same circuit and decks. Both benches sit at or just over the limit of 0.40, and `signoff/pending` keeps this open as `ci-time`. An earlier pair on commit 09d5f50, before the core's dummy switches and `vss` track were drawn, gave 0.39 and 0.34. The channel's saving comes mostly from the logic bridge (`doc/notes/logic_trtol.md`): ngspice tightens `trtol` to 1 for the whole circuit once XSPICE instances are present, and the deck set it back to 7 in these runs. Commit 1a126be left it at 1 for a while, which cost 1.8 times the CPU of a run and did not end the solver stops, so commit b8f2ed0 set it back to 7 (`doc/notes/channel_solver_stops.md`). The pair of commit b8f2ed0 ran while four held-out channel runs loaded the same machine. The psrr run's comes from its shorter ripple run and its trim run, which steps the detector towards zero (`doc/notes/psrr_startup_tail.md`). Half of the channel run's time points fall in the first 10 ns of the four clock edges of each period. A longer step cap between the edges stopped runs, so it was not kept (`doc/notes/channel_solver_stops.md`).

`signoff run signoff/snica.toml` runs 12 channel runs, 27 psrr runs, 63 trim runs, 60 comparator runs and 8 short runs. `.ci/run` on a fresh clone of commit 674f0bc with an empty HOME, with nothing else running on this machine, took 26.2 minutes on 8 cores and 201 CPU minutes in all by `/usr/bin/time` (the build, the tests and both sign-off runs, with the one stopped channel run ending at 635 of its 700 us). Split over 2 cores, that is about 101 minutes, more once the runs do not pack evenly, so a 2-core machine of this speed would need a little over 100 minutes, within the 120 minutes of CI but not under the 100 aimed for. This is an estimate, not a measurement on 2 cores, and it is listed in `signoff/pending`. `.ci/run` on a fresh clone of commit 8ab5628 with an empty HOME, pinned to two cores with `taskset -c 0,1` while other work used the other six, took 100.6 minutes and 200.4 CPU minutes (11967 s user and 54 s system) and ended `SIGNOFF PASS` for `core.toml` and `SIGNOFF OPEN` for `snica.toml`, with the same stopped run. By the times of its run folders, the 12 channel runs took 100.2 of those minutes (567 s at most), the 27 psrr runs 62.2 (181 s at most), the 60 trim runs 18.6, the 60 comparator runs 5.5, and the loops, noise and startup runs 3.7, 4.0 and 5.0. That commit had no model bench, logic bench, flow or planted faults besides the core's.

The benches added since were timed alone on two cores by `/usr/bin/time`: the model bench 81 s at typ and 111 s at slow (`make model-check CORNER=slow`, commit 00c91bf), about 4.5 CPU minutes over three corners, which its bandpass fault runs again; the logic bench about 80 s, which its fault runs again; the flow 108 s; and the start-up bench under the common-mode fault about 100 s a corner. Added to the run of commit 8ab5628, that comes to about 215 CPU minutes on two cores, over the 200 allowed, and `signoff/pending` keeps it as `ci-time`.

`.ci/run` on a fresh clone of commit 70b99cd with an empty HOME and no other work on this machine (8 cores) took 35.7 minutes and 259.9 CPU minutes (15506 s user and 90 s system), and ended `SIGNOFF PASS` for `core.toml` and `SIGNOFF OPEN` for `snica.toml`, with all four planted faults caught. With every core busy, each run takes more CPU than alone: by the times of its run folders the 12 channel runs took 116.0 minutes (646 s at most), the 27 psrr runs 73.3 (204 s), the 60 trim runs 25.0 (56 s), the 60 comparator runs 6.9, the loops, noise and startup runs 3.8, 6.0 and 5.7 (99, 201 and 115 s at most), the model bench 5.9 (129 s at most), the logic bench 50 s and the flow 164 s. The commit before it, 3e01bed, gave the same runs and took 262.1 CPU minutes, but ended `SIGNOFF FAIL`, because the slow plain channel run stopped and the row `gain` was not yet listed.

`.ci/run` on a fresh clone of commit be8ad2f, which changed only documents, the pending list and the benches' `minutes` since commit 70b99cd, took 29.5 minutes and 213.8 CPU minutes on 8 cores (12749 s user and 79 s system), gave the same figures in every row and the same two stopped runs, and ended `SIGNOFF PASS` for `core.toml` and `SIGNOFF OPEN` for `snica.toml`. The two 8-core runs differ by 46 CPU minutes for the same work, which is the spread of CPU time under full load on this machine, so only a run pinned to 2 cores can decide the 200-minute budget.

`.ci/run` on a fresh clone of commit 46e03b6, the same way with `CI=true` and `../shared` beside it, took 30.6 minutes and 224.3 CPU minutes on 8 cores, and ended `SIGNOFF PASS` for `core.toml` and `SIGNOFF OPEN` for `snica.toml` with the same two stopped channel runs.

`.ci/run` on a fresh clone of commit 5e54668, which brought in the cascoded reference and the filter at A1's mirror gate, took 34.3 minutes and 241.3 CPU minutes on 8 cores (14404 s user and 74 s system). Six runs outside CI (crossings and psrr seeds) shared the machine at `nice 19` for the whole run, so this figure is not a clean measure. It ended `SIGNOFF PASS` for `core.toml` and `SIGNOFF FAIL` for `snica.toml`, because all twelve channel runs finished, so the four pending rows of the stopped runs (`gain`, `offset_trimmed`, `gain_mismatch` and `offset_before_range`) had nothing under them. Every other failing row was listed. By the times of its run folders the 12 channel runs took 115.3 minutes (621 s at most), the 27 psrr runs 61.6 (174 s), the 60 trim runs 21.2 (67 s), the 60 comparator runs 5.0, the loops, noise and startup runs 5.1, 11.0 and 6.3 (121, 415 and 128 s at most), and the three `bias` runs about 1 s each.

Each bench's `minutes` is at least three times its longest run timed alone or in those CI runs: channel 60 against 646 s, psrr 15 against 204 s, noise 25 against 415 s, startup 10 against 115 s, loops 10 against 99 s, trim and comparator 5 against 56 and 10 s, model 10 against 129 s, logic 10 against about 80 s alone, flow 10 against 164 s, and bias 3 against about 1 s. The psrr, noise, loops and flow figures were raised after the run of commit 70b99cd, and noise again after the run of commit 5e54668, where they held less than three times its longest runs.

## Flow of the calibration logic

`signoff sim signoff/snica.toml flow --out build/flow_sim -j 1`, pinned to two cores with `taskset` and with OpenROAD on two threads, ran `flow/run.sh` on commit 1f8ff13 on 2026-12-24 in 87 s of wall time and 108 CPU seconds (89.4 s user and 18.2 s system by `/usr/bin/time`). It printed `route_violations = 0`, `setup_slack_ns = 3999.02` and `hold_slack_ns = 0.123741`, the worst of the slow and fast corners with the 5 % derate, and the bench's `minutes` is set to 5, over three times that run. The routed block holds 181 cells (25 registers, 25 buffers added by timing repair and 5 clock buffers) in 2,711 um² of cells on a die of 16,191 um². The constraints give every input and output 1 us of the 5 us period, which leaves about 4 us of setup slack on the port paths. The worst hold slack is at the fast corner, above the flow's hold margin of 0.1 ns.

## Noise bench with the trim node's spectrum

`signoff sim signoff/snica.toml noise --corner typ,slow -j 2 --out build/noise_dev` on the deck of commit 4d2ca4a, which adds the trim node's spectrum from 10 Hz to 20 kHz after the printed figures, gave the same figures as the sign-off run on the sources of commit f56e8b2: typ `input_nv=38.324, amplifier_nv=25.765, total_nv=80.259, trim_nv_1k=62.05`, slow `input_nv=38.894, amplifier_nv=26.558, total_nv=77.706, trim_nv_1k=61.671`, with the core extracted. Both runs together took 178 s of wall time and 298 s of user time on two cores. The spectrum falls from about 570 nV/rtHz at 10 Hz to about 28 nV/rtHz at 20 kHz at typ. The datasheet's noise plot shows it once a sign-off run has been made with this deck.

## Commands on a fresh clone

Each command below was run once on a fresh clone of commit f56e8b2 on 2026-12-24, with an empty HOME and pinned to two cores, in the order given. Each exited 0 except `make cal`. These are the lines each printed, less the build steps and the rows that repeat the figures.

| Command | What it printed |
|---|---|
| `make layout` | `build/layout/core.gds: EXTBlock on 87 resistor areas` |
| `make drc` | `PASS drc 1 of 1 items passed`, then `SIGNOFF PARTIAL core (not signed off)`, since `--only drc` leaves the other checks out |
| `make lvs` | `PASS lvs 1 of 1 items passed`, `core.area_um2=49251`, then `SIGNOFF PARTIAL core` |
| `make pex` | `wrote build/extracted/core.spice` |
| `make noise` | typ `input_nv=38.324, amplifier_nv=25.765, total_nv=80.259, trim_nv_1k=62.05`; slow `input_nv=38.894, amplifier_nv=26.558, total_nv=77.706, trim_nv_1k=61.671` |
| `make psrr CORNER=fast` | plain `psrr_db` 60.111, 73.687 and 108.83 at 10 kHz, 190 kHz and 1.1 MHz, code 67; two mismatch samples 60.076 to 60.178, 69.429 to 74.434 and 102.84 to 105.83, codes 63 to 67 |
| `make sim CORNER=typ` | `gain_db=62.032, settle_us=58.738, offset_before_uv=41.373, offset_after_uv=1.5342, code=66, done_us=550, power_uw=336` |
| `make cal CORNER=slow SEED=7` | plain run `gain_db=55.392, offset_before_uv=-178.61, offset_after_uv=5.3349, code=55`; sample 70002 stopped with `timestep too small` at 9.71 us, so `signoff sim` gave no mismatch figures and exited 1, and make exited 2 |

The run folder of sample 70001 held `offset_before_uv = 105.507`, `offset_after_uv = 4.26481` and `code = 69`, which the command did not print. `make cal` now prints a table of every run's code and offsets from its run folders (`build/cal/runs.md`) after `signoff sim`. On a fresh clone of commit 8ab5628 (empty HOME, pinned to two cores) it printed the same plain-run line and this table, and exited 2 because sample 70002 stopped again at 9.71 us:

| Corner | Sample | Run | Gain (dB) | Settling (us) | Offset before (uV) | Offset after (uV) | Code | Done (us) | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| slow | none | finished | 55.39 | 63.9 | -179 | 5.3 | 55 | 550 | 222 |
| slow | 70001 | finished | 55.31 | 63.9 | 106 | 4.3 | 69 | 550 | 221 |
| slow | 70002 | stopped at 9.71 us |  |  |  |  |  |  |  |

The stop at 9.71 us, just after the supply ramp, is one of the solver stops listed as `channel-stops` in `signoff/pending`.

### Model, linearity, noisy calibration and datasheet

Each command below was run once on a fresh clone of commit 00c91bf on 2026-12-24, with an empty HOME and pinned to two cores, in the order given. The times are by `/usr/bin/time`.

| Command | What it printed | Exit | Time |
|---|---|---|---|
| `make model-check CORNER=slow` | `gain_db=55.233, transistor_gain_db=55.555, gain_error_db=-0.32161, nonlinearity_pct=0.11588`, with the rows `model_gain`, `linearity` and `model_gain_range` met | 0 | 111 s wall, 111 s CPU |
| `make linearity` | typ 0.0023 % at 300 uV (gain 62.05 dB, code 66), slow 0.0036 % at 300 uV (54.93 dB, code 55), fast 0.0148 % at -300 uV (58.75 dB, code 67), and rewrote `doc/linearity.md` with the same figures | 0 | 283 s wall, 284 s CPU |
| `make cal-noise` | typ 99.8 %, slow 95.0 % and fast 98.1 % of 1000 parts inside 30 uV, worst -31.5, -48.0 and -44.6 uV, every part done in time, one slow part beyond the trim range | 0 | 389 s wall, 720 s CPU |
| `make datasheet` | `datasheet: build/signoff/snica: no sign-off run found (no report.json); run make signoff first` | 2 | under 1 s |

`make datasheet` fails on a fresh clone by design, because it reads the folder of the last sign-off run and does not start one. It was run again after `.ci/run` in the clone of commit 70b99cd, where it read that sign-off run, drew the five plots and wrote `doc/datasheet.md` in 4.6 s, and exited 0. The committed datasheet and plots are that output.
