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

The detector signal is modulated to 200 kHz, amplified by a resistively degenerated PMOS first stage and by a multiple-feedback bandpass on each side, demodulated and low-pass filtered. The bandpass in place of broadband gain is what sets this design apart: its low Q holds gain and phase while the RC product spreads over corners, and it rejects the first stage's flicker noise and offset. A 7-bit trim DAC on the second modulator input removes the residual offset at every power-up, under a binary-search calibration that reads the output sign with a StrongARM comparator.

## Results

RESULTS_TABLE

## Getting started

The machine needs the tools of the project's machine image on `PATH` (ngspice 45 with d_cosim and Icarus support, xschem, Icarus Verilog, Yosys, Magic, Netgen) and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command that judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

These two commands do all the set-up on a fresh machine. The first runs the whole channel at the typical corner, from power-up through calibration to a 300 uV detector step, and prints its gain and settling time. The second installs the Python packages and runs the tests.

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
| `make signoff` | The whole sign-off run, as CI runs it |

CI runs `.ci/run`, which installs what it needs, builds the netlists and the logic, runs `make test`, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/xschem` | Leaf cells as xschem schematics |
| `cells/spice` | Hand-written SPICE levels above the leaves (`core`, `bandpass`, `lowpass`, `snica`) |
| `rtl` | Calibration logic `snica_cal` in SystemVerilog |
| `benches` | ngspice testbenches, one per bench of the sign-off configuration |
| `snica` | Python measurement code used by the benches' post steps |
| `tests` | pytest checks and the logic test |
| `signoff` | Sign-off configuration, the locked limits and the pending list |
| `doc` | Design review and design notes |
