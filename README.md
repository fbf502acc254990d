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

The table holds the worst figure of each main row over the three corners (typ, slow and fast). Every figure comes from `.ci/run` on a fresh clone of commit 5e54668 (2026-12-24, `signoff run signoff/snica.toml`). That run ended `SIGNOFF FAIL` only because four rows of `signoff/pending` had nothing left under them, because all twelve channel runs finished, and those rows were then removed. The channel, psrr and noise benches simulate the core extracted from its layout and the other blocks as schematics, the model rows compare the model with that channel, the logic rows come from Icarus on the model, and the flow rows from the routed logic. The datasheet (`doc/datasheet.md`) lists every row with its typical and worst figure, its netlist and its plots, and `doc/records.md` keeps the records of earlier runs, CPU time and fresh-clone commands.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Channel gain at 300 uV (dB) | 54 to 63 | 62.11 at typ, 55.71 at slow | typ and slow | met |
| Offset after trim at the calibration's temperature, 3 samples (uV) | +-30 | 9.42 | typ sample 1 | met |
| Calibration done after enable (us) | at most 600 | 550 | typ | met |
| Power (uW) | at most 350 at typ | 331.2 | typ | met |
| Input noise at 200 kHz (nV/rtHz) | at most 40 (stretch 25) | 38.9 | slow | met |
| Supply rejection, plain runs and 2 samples (dB) | at least 60 (design 66) | 69.46 | slow, 190 kHz, sample 1 | met |
| Supply sensitivity of the bias gates (mV/V) | at most 3 | 1.34 | fast | met |
| Trim output resistance, 20 samples (kOhm) | 270 to 330 | 333.6 | slow sample 1 | missed, pending |
| Trim steps, 20 samples (LSB) | 0.9 to 1.1 | -1813 | slow sample 4, one broken sweep point | missed, pending |
| Model gain against the transistors (dB) | +-0.5 | -0.31 | slow | met |
| Model gain (dB) | 54 to 63 | 55.57 | slow | met |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus, on the model | met |
| Logic routing violations | 0 | 0 | slow and fast | met |
| Logic setup and hold slack, 5 % derate (ns) | at least 0 | 3998, 0.120 | slow and fast | met |
| Planted faults caught | all | 4 of 4 | `faults` of both configurations | met |

The supply rejection row is the specification's 60 dB. The design holds itself to 66 dB on every sample of CI and of the seed record in `doc/psrr_seeds.md`, at every corner and ripple frequency, as margin against mismatch. The lowest line of the supply rejection is the one at 190 kHz, next to the chopper frequency.

The offset row holds at the temperature of the calibration, so start a new calibration after the die temperature has moved (`doc/product.md`, Operation).

The design is not signed off. `signoff/pending` lists every row that is still missed or not measured, among them the spread of the trim output's resistance, a trim sweep whose Newton iteration diverges at one code of one sample, the share of noisy calibrations inside 30 uV at the slow and fast corners (`doc/cal_noise.md`), the channel runs on held-out seeds that stop with `timestep too small`, and the CPU time of CI. The run above took 34.3 minutes on 8 cores and 241.3 CPU minutes by `/usr/bin/time`, while runs outside CI shared the machine at the lowest priority, so CI is over its 200 CPU minutes. Because machines of this kind differ in speed by about 2.5 times, the bench budget is a ratio to the first cut (commit 1542cb0) measured side by side on this machine: one plain channel run at typ took 0.377 of the first cut's CPU (371.3 against 984.1 s, commit b8f2ed0, `doc/records.md`). The CPU minutes of the CI runs above are sums by `/usr/bin/time` on this machine alone, not ratios.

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
| `make noise` | The input noise at 200 kHz at the typical and slow corners, and the trim node's noise at 1 kHz |
| `make loops CORNER=slow` | Loop gain, phase margins and bandpass Q |
| `make startup CORNER=fast` | Bias and first-stage start-up after 10 us and 1 ms supply ramps |
| `make comparator CORNER=typ` | Comparator offset over 20 mismatch samples |
| `signoff sim signoff/snica.toml bias --corner typ` | The supply current of `bias` and the sensitivity of its gate `pb` to the supply, at DC and at 10 kHz |
| `signoff sim signoff/snica.toml trim --corner typ` | Offset, output resistance and steps of the trim path |
| `signoff sim signoff/core.toml core --corner typ` | The first stage's gain with the modulator held in one phase |
| `make model-check CORNER=slow` | The model, with its parameters from the block runs of that corner, against the transistor channel |
| `make linearity` | The long model sweep of the output against the input up to 300 uV at every corner (`doc/linearity.md`) |
| `make cal-noise` | The calibration on the model with seeded noise, 1000 parts at each corner, and the share of parts inside 30 uV (`doc/cal_noise.md`) |
| `signoff sim signoff/snica.toml model` | The model's command bench |
| `make logic` | The self-checking logic bench around the model and the reset test, in Icarus |
| `make logic-cases` | Rewrites the logic bench's case lists in `tests/cases` |
| `make flow` | The calibration logic through the kit's OpenROAD flow, slow and fast corners with a 5 % derate, into `build/flow` (about 1.5 minutes) |
| `signoff sim signoff/snica.toml flow` | The same flow as a bench, printing `route_violations`, `setup_slack_ns` and `hold_slack_ns` |
| `make datasheet` | Rebuilds `doc/datasheet.md` and its plots from the last sign-off run in `build/signoff/snica`, and fails when there is none |
| `make crossings` | The block benches and the channel at the crossings of the corners, outside CI (`doc/crossings.md`) |
| `make psrr-seeds` | Supply rejection with two mismatch samples of each of six seeds (`PSRR_SEEDS`, 7, 11, 12, 13, 14 and 15 by default) at every corner and ripple frequency, outside CI (`doc/psrr_seeds.md`) |
| `make channel-seeds CHANNEL_SEED=21` | Twelve mismatch samples of a seed at every corner, outside CI, with a record of every run and whether it finished |
| `make layout`, `make drc`, `make lvs`, `make pex` | Draws the core, and runs DRC, LVS or the C-only extraction on it (`build/extracted/core.spice`) |
| `make picture` | Redraws `doc/core_layout.png` from the layout |
| `make schematics` | Regenerates the leaf schematics that are still written by `scripts/schematics` |
| `make signoff` | The whole sign-off run, as CI runs it |

What each command of the specification printed on a fresh clone, with its commit, is recorded in `doc/records.md` (Commands on a fresh clone): `make sim`, `make cal`, `make psrr`, `make noise`, `make layout`, `make drc`, `make lvs` and `make pex` on commits f56e8b2 and 8ab5628, and `make model-check`, `make linearity`, `make cal-noise` and `make datasheet` on commit 00c91bf and after the CI run of commit 70b99cd.

CI runs `.ci/run`. It installs what it needs, builds the netlists and the logic, runs `make test`, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`.

`make datasheet` does not start a sign-off run, because a whole run takes more than half an hour. It reads the folder that `signoff run signoff/snica.toml` (or `make signoff`) leaves in `build/signoff/snica`, and it stops with a message when that folder holds no finished run. `signoff sim` empties the same folder when it is given no `--out`, so run the datasheet before any such bench.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.md` | Ports, every row with its limit, typical and worst figure and netlist, the channel runs, test conditions and plots, generated from the last sign-off run |
| `doc/product.md`, `doc/conditions.md` | The product description and test conditions that the datasheet includes |
| `doc/records.md` | Records of earlier sign-off runs, the CPU time of the benches and the commands run on a fresh clone |
| `doc/notes` | Each failure met while building the blocks, with its cause and fix |
| `doc/design_review.rst` | The review of the plan and the test or run that covers each finding |
| `doc/crossings.md`, `doc/psrr_seeds.md`, `doc/channel_seeds.md` | Runs outside CI at the crossings of the corners and on more mismatch seeds |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/xschem` | Leaf cells as xschem schematics, and the symbols that `core` places |
| `cells/spice` | SPICE levels above the leaves (`bandpass`, `lowpass`, `snica`) |
| `scripts/schematics` | Generators of the leaf schematics that are not drawn by hand yet |
| `layout` | Magic script of the drawn core, its EXTBlock step and its picture |
| `flow` | OpenROAD flow script and constraints of the calibration logic |
| `crossings` | Corners of the crossings run, outside CI |
| `rtl` | Calibration logic |
| `benches` | ngspice testbenches, one for each bench of the sign-off configuration |
| `snica` | Python measurement code for the benches' post steps, the flow's figures and the datasheet generator |
| `tests` | pytest checks and the logic test |
| `signoff` | Sign-off configuration, the locked limits and the pending list |
| `doc` | Datasheet and its plots, product description, test conditions, records of runs, design review and design notes |
