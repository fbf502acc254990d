# SNICA

SNICA is a one-channel chopper readout for antenna-coupled NMOS terahertz detectors, a hard IP block in IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C). It lifts the detector's microvolt DC output, seen through 300 kOhm and 1 pF, by about 60 dB to a differential DC voltage, trims its own offset at every power-up, and rejects ripple on the supply that it shares with the chip's scanning logic.

```
 det  (300k, 1p) --+                                                            +--> outp
                   | modulator   first stage + followers  bandpass x2  demod      |
                   +--[4 TG]--->[A1, 37 dB]--->[SF]-------->[MFB, 20 dB]-->[4 TG]-->[SK x2, 6 dB]
 trim (300k, 1p) --+    ^             ^                        ^             ^      |  +--> outn
        ^              ckm           bias                     bias          ckd     |
        |                                                                           v
 vref->[7-bit string DAC, half-step, attenuator] <--code, half-- cal logic <--cmp-- StrongARM
```

The detector signal is modulated to 200 kHz, amplified by a resistively degenerated PMOS first stage and by a multiple-feedback bandpass on each side, demodulated and low-pass filtered. A selective bandpass in place of broadband gain is what sets this design apart: its low Q (about 2.1) holds gain and phase while the RC product spreads over corners. A 7-bit trim DAC on the second modulator input removes the residual offset at every power-up, under a binary-search calibration that reads the output sign with a StrongARM comparator.

## Results

Figures from `.ci/run` on a fresh clone of commit 3aba250 on this machine (8 cores) on 2026-12-22, all from the schematic netlists, since nothing is drawn yet. The channel bench runs the whole channel with every analog block as transistors and the calibration logic as RTL. The offset rows use three fixed-seed mismatch samples at each corner, and the gain rows also hold the plain run.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| Channel gain at 300 uV (dB) | 54 to 63 | 61.1 | 55.9 | 56.5 | met |
| Gain of the mismatch runs (dB) | 54 to 63 | 61.0 to 61.2 | 55.8 to 56.0 | 56.4 to 56.5 | met |
| Offset after trim (uV), 3 samples | +-30 | -4.6, -2.7, 10.6 | 12.1, -4.5, -2.3 | -3.8, -0.6, 5.9 | met |
| Offset before trim (uV), 3 samples | reported | -4.3, -2.5, 10.7 | -7.9, -4.6, 18.0 | -3.4, -0.4, 26.3 | reported |
| Trim code, 3 samples | | 64, 64, 64 | 63, 64, 65 | 64, 64, 65 | |
| Calibration done after enable (us) | at most 600 | 550 | 550 | 550 | met |
| Power (uW) | at most 350 at typ | 295 | 195 | 473 | met |
| Input noise at 200 kHz (nV/rtHz) | at most 40 | 78.2 | 76.2 | | missed, first attempt |
| Supply rejection, worst line (dB) | at least 60 | 118.4 | 92.5 | 95.3 | met, without mismatch |
| Bandpass loop gain at 200 kHz | at least 10 | 17.2 | 16.4 | 27.9 | met |
| Phase margin, bandpass, low-pass, CMFB (deg) | at least 45 | 109, 80, 63 | 108, 80, 65 | 110, 79, 60 | met |
| Start-up after the supply ramp (us) | at most 100 | 0.08 | 0.08 | 0 | met |
| Comparator offset sigma, 20 samples (mV) | at most 5 (design 2.5) | 1.71 | 1.57 | 1.96 | met |
| Settling of the 300 uV step to 1 % (us) | | 58.5 | 65.6 | 45.8 | |

The bandpass Q is 2.09, 2.08 and 2.10 at the three corners (`loops`). The last line of that run was `SIGNOFF OPEN`: every failure is on the pending list, and the design is not signed off. The noise row is the passive trim path's first attempt. Its own 300 kOhm gives about 70 nV/rtHz, so the row is out of reach with it, and the amplifier alone gives 34.6 nV/rtHz (`amplifier_nv`). The model, the logic's bench and flow, the layout, the datasheet and the planted faults are not built yet. `signoff/pending` lists each of them, and CI prints it.

## CPU time

These times were measured on this machine (8 cores) on 2026-12-22. A single ngspice run uses one core. The channel time alone comes from `signoff sim signoff/snica.toml channel --corner typ` with the machine lightly loaded; the other times are wall times of single runs in the sign-off run at 22:21 UTC, where eight ran together, except loops, startup and comparator, which come from single `signoff sim` runs while designing.

| Bench | Runs in CI | One run at typ | Against the plan |
|---|---|---|---|
| `channel` | 3 plain, 9 mismatch | about 9 min alone (0.8 ms), about 15 min when eight run together (0.84 ms) | 8 min planned |
| `psrr` | 9 | about 3 min for 0.35 ms | 4 min planned |
| `noise` | 2 | 16 s | short |
| `loops` | 3 | about 4 s | short |
| `startup` | 3 | about 30 s | short |
| `comparator` | 60 (20 samples at each corner) | about 1.3 s a sample (26 s for 20) | short |

The whole of `.ci/run` on a fresh clone took 31.7 minutes at commit 3aba250 and 36.2 minutes at commit ca204fa, almost all of it in `signoff run`, against the plan's 30 minutes on 8 cores. Both runs gave the same table of figures. An earlier sign-off run without the 25 ns step limit of the channel and psrr benches used 181 CPU minutes in 27.8 minutes. On 2 cores the same work would take about 100 minutes or more. That was not measured, and it leaves little room under the 120 minutes that a CI run may take.

A channel run takes more than the planned 8 CPU minutes. Almost all of it is device evaluation (the PSP transistors and the rppd resistors through OSDI), which took about 88 % of a 14 us scratch run. The trim DAC, with its 254 tree switches and 153 string and attenuator resistors, takes about half of that evaluation time although it only switches at code changes. A 0.84 ms run has about 53,000 time points, most of them at the clock edges. The first cut of the clock generator had six kit delay cells in each feedback path, which made a channel run about four times longer (see `doc/notes/clock_generator_cost.md`).

## Getting started

The machine needs the tools of the project's machine image on `PATH` (ngspice 45 with d_cosim and Icarus support, xschem, Icarus Verilog) and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command that holds every figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and it is not a sign-off.

These two commands do all the set-up on a fresh machine. The first builds the netlists and the logic and runs the whole channel at the typical corner, from power-up through calibration to a 300 uV detector step, and prints its gain and settling time. The second installs the Python packages and runs the tests.

```
make sim CORNER=typ
make test
```

Other targets:

| Command | What it runs |
|---|---|
| `make cal CORNER=slow SEED=7` | The channel with one fixed-seed mismatch sample, printing the trim code and the offset before and after trim |
| `make psrr CORNER=fast` | A 10 mV supply sine at 10 kHz, 190 kHz and 1.1 MHz |
| `make noise` | The input noise at 200 kHz at the typical and slow corners |
| `make loops CORNER=slow` | Loop gain, phase margins and bandpass Q |
| `make startup CORNER=fast` | Bias and first-stage start-up after 10 us and 1 ms supply ramps |
| `make comparator CORNER=typ` | Comparator offset over 20 mismatch samples |
| `make schematics` | Regenerates the leaf schematics from `scripts/schematics` |
| `make signoff` | The whole sign-off run, as CI runs it |

CI runs `.ci/run`. It installs what it needs, builds the netlists and the logic, runs `make test`, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`.

## Design

The leaf cells are xschem schematics in `cells/xschem`, each written by a script in `scripts/schematics`, and the levels above them are SPICE in `cells/spice`. The calibration logic `snica_cal` (`rtl/snica_cal.sv`) runs from `ckm` and holds code 64 from reset. A rising edge of `enable` starts a calibration from code 64, and a falling edge neither stops it nor changes `code` or `done`. Each trial is made with `half` high, so that the kept code rounds. Bits 6 to 4 get 16 periods, bits 3 and 2 get 12, and bits 1 and 0 are decided by a majority of five strobes. `done` rises 108 periods after the start (550 us after `enable` with its synchroniser).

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

In the channel bench the logic runs as RTL in Icarus through d_cosim, and its outputs enter the channel through kit buffers. The demodulator clock is delayed by 250 ns against the modulator clock, the same at every corner. ngspice transients are noiseless, so the offset figures of the channel bench carry no noise. The noise figure is an estimate from `.noise` with the choppers held in one phase, at 200 kHz and referred to the detector source, up to the bandpass outputs. The rppd resistors do make noise there: the difference between `input_nv` (78.2 nV/rtHz at typ) and `amplifier_nv` (34.6) is 70 nV/rtHz, the thermal noise of the trim path's 300 kOhm.

The design notes in `doc/notes` record each failure met while building the blocks, with its cause and fix. `doc/design_review.rst` holds the review of the plan and the test or run that covers each finding.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/xschem` | Leaf cells as xschem schematics |
| `cells/spice` | SPICE levels above the leaves (`core`, `bandpass`, `lowpass`, `snica`) |
| `scripts/schematics` | Generators of the leaf schematics |
| `rtl` | Calibration logic |
| `benches` | ngspice testbenches, one for each bench of the sign-off configuration |
| `snica` | Python measurement code for the benches' post steps |
| `tests` | pytest checks and the logic test |
| `signoff` | Sign-off configuration, the locked limits and the pending list |
| `doc` | Design review and design notes |
