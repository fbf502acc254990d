# SNICA

SNICA is a one-channel chopper readout for antenna-coupled NMOS terahertz detectors, a hard IP block in IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C). It lifts the detector's microvolt DC output, seen through 300 kOhm and 1 pF, by about 60 dB to a differential DC voltage, trims its own offset at every power-up, and rejects ripple on the supply that it shares with the chip's scanning logic.

```
 det  (300k, 1p) --+                                                            +--> outp
                   | modulator   first stage + followers  bandpass x2  demod      |
                   +--[4 TG]--->[A1, 37 dB]--->[SF]-------->[MFB, 20 dB]-->[4 TG]-->[SK x2, 6 dB]
 trim (300k, 1p) --+    ^             ^                        ^             ^      |  +--> outn
        ^              ckm           bias                     bias          ckd     |
        |                                                                           v
 [cooled output, Rf/16] <-- vref->[7-bit two-level DAC] <--code, half-- cal logic <--cmp-- StrongARM
```

The detector signal is modulated to 200 kHz, amplified by a resistively degenerated PMOS first stage and by a multiple-feedback bandpass on each side, demodulated and low-pass filtered. A selective bandpass in place of broadband gain is what sets this design apart: its low Q (about 2.1) holds gain and phase while the RC product spreads over corners. A 7-bit trim DAC drives the second modulator input through an electronically cooled 300 kOhm output, which removes the residual offset at every power-up under a binary-search calibration that reads the output sign with a StrongARM comparator.

## Results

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

The slow corner's mismatch sample 2 stops with `timestep too small` at 635.25 us, so it gives no gain and no offset, and `snica.toml` lists its three rows in `signoff/pending` (`doc/notes/channel_solver_stops.md`). The other eight runs keep the offset before trim within 610 uV, inside the +-1100 uV that the trim range of +-1.28 mV covers. The row on the trim output's resistance has since been made to hold the trim bench's 20 mismatch samples. On the same trim circuit at commit d72d704 (`signoff sim signoff/snica.toml trim --corner typ,slow,fast --samples 20 -j 2`, schematic), 13 of its 60 samples fall outside the band, so it is listed in `signoff/pending` (`doc/notes/trim_rout_spread.md`). The supply rejection is set by the 10 kHz line at every corner, and it holds only 0.08 dB of margin at fast. That line comes from the cooled trim output: the bias voltage `pb` of its tail moves with the supply, and its gate sits ahead of the modulator, so the ripple there is amplified like the detector (in a scratch copy of the psrr deck at commit d5773f8, with the core extracted and the trim output and its own copy of the bias on a clean supply, the fast 10 kHz figure rises to 98.7 dB). Its own rejection misses the 66 dB of its design table (`signoff/pending`, `trim-output-table`, `doc/notes/trim_supply_coupling.md`). Two more mismatch seeds hold 60 dB at every corner and frequency, at 60.0 dB at worst (`doc/psrr_seeds.md`), and the crossings of the corners are recorded in `doc/crossings.md`. The noise of the trim node at 1 kHz is 62 nV/rtHz at typ (`trim_nv_1k`, `make noise`), which the 200 kHz figure does not show. In these runs some operating points of the psrr bench converged only through ngspice's transient fallback, which `signoff` noted. The bench now holds the detector and trim nodes at the detector return while the operating point is found, and none of its 27 runs fell through, but one of 765 standalone operating points over the codes, corners and samples still did. Its plain rejection figures moved by -0.06 dB at slow and by less than 0.01 dB at typ and fast (`doc/notes/psrr_operating_point.md`), and the table above was not run again. The last lines of these runs were `SIGNOFF FAIL` for `snica.toml`, before the stopped run was listed, and `SIGNOFF PASS` for `core.toml`. `.ci/run` on fresh clones of commits a5b2210 and 674f0bc with an empty HOME then gave the same channel figures and the same stopped run, and ended `SIGNOFF PASS` for `core.toml` and `SIGNOFF OPEN` for `snica.toml`. The design is not signed off: the model, the logic's bench and flow, the datasheet and three of the four planted faults are not built yet, and `signoff/pending` lists each of them.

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

`signoff run signoff/snica.toml` runs 12 channel runs, 27 psrr runs, 63 trim runs, 60 comparator runs and 8 short runs. `.ci/run` on a fresh clone of commit 674f0bc with an empty HOME, with nothing else running on this machine, took 26.2 minutes on 8 cores and 201 CPU minutes in all by `/usr/bin/time` (the build, the tests and both sign-off runs, with the one stopped channel run ending at 635 of its 700 us). Split over 2 cores, that is about 101 minutes, more once the runs do not pack evenly, so a 2-core machine of this speed would need a little over 100 minutes, within the 120 minutes of CI but not under the 100 aimed for. This is an estimate, not a measurement on 2 cores, and it is listed in `signoff/pending`. Each bench's `minutes` is at least three times its longest single run timed here: channel 35 against 671 s, psrr 10 against 160 s, noise 10 against 162 s, startup 10 against 89 s, loops 5 against 59 s, trim and comparator 5 against about 10 s.

## Getting started

The machine needs the tools of the project's machine image on `PATH` (ngspice 45 with d_cosim and Icarus support, xschem, Icarus Verilog, Magic and netgen) and the KLayout Python module, which `.ci/run` installs with pip where it is missing, and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command that holds every figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and it is not a sign-off.

These two commands do all the set-up on a fresh machine. The first builds the netlists and the logic and runs the whole channel at the typical corner, from power-up through calibration to a 300 uV detector step, and prints its gain and settling time. The second installs the Python packages and runs the tests.

```
make sim CORNER=typ
make test
```

Other targets:

| Command | What it runs |
|---|---|
| `make cal CORNER=slow SEED=7` | The channel's plain run and two mismatch samples of a fixed seed, printing the trim code and the offset before and after trim |
| `make psrr CORNER=fast` | A 10 mV supply sine at 10 kHz, 190 kHz and 1.1 MHz |
| `make noise` | The input noise at 200 kHz at the typical and slow corners |
| `make loops CORNER=slow` | Loop gain, phase margins and bandpass Q |
| `make startup CORNER=fast` | Bias and first-stage start-up after 10 us and 1 ms supply ramps |
| `make comparator CORNER=typ` | Comparator offset over 20 mismatch samples |
| `signoff sim signoff/snica.toml trim --corner typ` | Offset, output resistance and steps of the trim path |
| `signoff sim signoff/core.toml core --corner typ` | The first stage's gain with the modulator held in one phase |
| `make crossings` | The block benches and the channel at the crossings of the corners, outside CI (`doc/crossings.md`) |
| `make psrr-seeds PSRR_SEEDS="11 12"` | Supply rejection with more mismatch seeds, outside CI (`doc/psrr_seeds.md`) |
| `make channel-seeds CHANNEL_SEED=21` | Twelve mismatch samples of a seed at every corner, outside CI, with a record of every run and whether it finished |
| `make layout`, `make drc`, `make lvs`, `make pex` | Draws the core, and runs DRC, LVS or the C-only extraction on it (`build/extracted/core.spice`) |
| `make picture` | Redraws `doc/core_layout.png` from the layout |
| `make schematics` | Regenerates the leaf schematics that are still written by `scripts/schematics` |
| `make signoff` | The whole sign-off run, as CI runs it |

CI runs `.ci/run`. It installs what it needs, builds the netlists and the logic, runs `make test`, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`.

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

The run folder of sample 70001 held `offset_before_uv = 105.507`, `offset_after_uv = 4.26481` and `code = 69`, which the command did not print. `make cal` now prints a table of every run's code and offsets from its run folders (`build/cal/runs.md`) after `signoff sim`, and still exits nonzero when a run stops. The stop at 9.71 us is one of the solver stops listed as `channel-stops` in `signoff/pending`.

## Design

The leaf cells are xschem schematics in `cells/xschem`, and the levels above them are SPICE in `cells/spice`. `trimdac`, `trim_output` and `core` are drawn by hand. The other leaves are still written by the scripts in `scripts/schematics`, which `make test` checks against them. `core` holds the modulator and the first stage through their symbols, and it is the one cell with a layout. The calibration logic `snica_cal` (`rtl/snica_cal.sv`) runs from `ckm` and holds code 64 from reset. A rising edge of `enable` starts a calibration from code 64, and a falling edge neither stops it nor changes `code` or `done`. Each trial is made with `half` high, so that the kept code rounds. Bits 6 to 4 get 16 periods, bits 3 and 2 get 12, and bits 1 and 0 are decided by a majority of five strobes. `done` rises 108 periods after the start (550 us after `enable` with its synchroniser).

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V supply and ground |
| `det` | input | Detector node |
| `vdr` | output | Detector return and trim zero, about 0.2 V |
| `vref` | input | DAC reference, 0.5 V |
| `ckm`, `ckd` | input | 200 kHz modulator and demodulator clocks |
| `c0` to `c6`, `half`, `strobe` | input | Trim code, half-step and comparator clock from the logic |
| `cmp` | output | Comparator decision, high when `outp` > `outn` |
| `outp`, `outn` | output | Differential DC output, common mode `vcm` |

The trim DAC divides `vref` in two levels. A coarse rppd string of 16 segments (844 Ohm each, 2 uA) has one switch at each segment end, and the selected segment is bridged by a fine string of 1024 coarse units (8 times 108 kOhm) with a three-level thick-oxide tree, so the coarse switches carry only 2 nA. Kit gates decode the code, and `half` raises the reference tap `dref` by a sixteenth of a segment. The DAC has 188 devices against the first cut's 458. The cooled trim output holds the trim node at 300 kOhm and 1 pF with a 4.8 MOhm rhigh resistor Rf from an inverting amplifier of gain 15, so Rf's noise at the node falls by a factor of 4. Only the amplifier's gate, Rf and a 0.36 pF cap_cmim touch the trim node. The DAC tap drives a second input pair at a tenth of the main pair's current, which steers its step into the gain node, so the step reaches the trim node divided by the loop gain (`doc/notes/trim_injection.md`).

The first stage shares one tail between two 3.9 kOhm degeneration halves, so the tail's noise is common mode, and a one-transistor booster on each folding node holds A1's input capacitance to about 0.23 pF per side (`doc/notes/first_stage_noise.md`, `doc/notes/first_stage_input_capacitance.md`).

In the channel bench the logic runs as RTL in Icarus through d_cosim, and its outputs enter the channel through kit buffers. `enable` rises 20 us after the supply ramp, `done` 550 us later, and the 300 uV step comes 40 us after `done`, once the released half step has settled, so a run lasts 0.70 ms. The demodulator clock is delayed by 250 ns against the modulator clock, the same at every corner. The deck decouples the reference `vref` with 10 pF and sets `abstol` to 10 pA, which ended its solver stops at the slow corner in all but one run (`doc/notes/channel_solver_stops.md`). ngspice transients are noiseless, so the offset figures of the channel bench carry no noise. The noise figure is an estimate from `.noise` with the choppers held in one phase, at 200 kHz and referred to the detector source, up to the bandpass outputs. In the run of the results table, `amplifier_nv` (25.5 nV/rtHz at typ) leaves out the trim path, and the difference from `input_nv` (37.0) is the cooled trim output's 27 nV/rtHz. The psrr bench trims each mismatch sample in a 100 us run before its 150 us ripple run (`doc/psrr_seeds.md`).

`layout/core.tcl` draws `core` in Magic with the kit's device generators (`make layout`, picture below from `make picture`). The input pair is 20 units in ABBA order with a dummy at each end, and the four modulator switches of each ring sit beside it behind a dummy switch. The load strings, the degeneration halves and the sink resistors are interleaved bars with dummy bars at their ends, and the tail, sink and booster transistors are matched rows. A small channel router joins the stubs of Metal2 with one Metal3 track per net and channel and Metal4 risers between channels. The channel below the pair holds a `vss` track between the input tracks and the tail row's, because uneven coupling from `vdd` and the tail into `inp` and `inn` had cost the supply rejection (`doc/notes/extracted_input_coupling.md`). `layout/extblock.py` marks the rppd bodies, which Magic leaves out of the GDS. `signoff/core.toml` runs DRC, LVS, the C-only extraction and the core's gain row on it, and every bench of `snica.toml` that holds `core` simulates its extraction in place of its schematic. The core measures 49,251 um² (`signoff run signoff/core.toml`). The C-only extraction (`make pex`) gives 78.9 fF of wiring on `inp` and 70.1 fF on `inn`. Added to the schematic's 216, 211 and 232 fF a side at typ, slow and fast (`doc/notes/first_stage_input_capacitance.md`), A1's input comes to about 295, 290 and 311 fF on `inp` and 286, 281 and 302 fF on `inn`. These are sums of the two figures, not measured ones, and at fast both sides pass the plan's bound of 0.3 pF by 2 to 11 fF, 15 fF of it from the `vss` track beside `inp`. The bound stands for a loss of about 0.4 dB of gain on the 300 kOhm source, which the gain rows measure directly on the extracted core.

![Drawn core](doc/core_layout.png)

The design notes in `doc/notes` record each failure met while building the blocks, with its cause and fix. `doc/design_review.rst` holds the review of the plan and the test or run that covers each finding.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/xschem` | Leaf cells as xschem schematics, and the symbols that `core` places |
| `cells/spice` | SPICE levels above the leaves (`bandpass`, `lowpass`, `snica`) |
| `scripts/schematics` | Generators of the leaf schematics that are not drawn by hand yet |
| `layout` | Magic script of the drawn core, its EXTBlock step and its picture |
| `crossings` | Corners of the crossings run, outside CI |
| `rtl` | Calibration logic |
| `benches` | ngspice testbenches, one for each bench of the sign-off configuration |
| `snica` | Python measurement code for the benches' post steps |
| `tests` | pytest checks and the logic test |
| `signoff` | Sign-off configuration, the locked limits and the pending list |
| `doc` | Design review and design notes |
