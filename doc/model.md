# Channel model

`model/snica_model.sv` is a real-number SystemVerilog model of the channel for Icarus Verilog (`iverilog -g2012`). It follows the signal path of the transistor channel step by step: the detector and trim voltages meet at the modulator after the loss of the switched input, the first stage amplifies the chopped difference through one pole, the bandpass is a biquad at its own f0, Q and centre gain, the demodulator multiplies by a square wave delayed by the bench's demodulator delay, and the Sallen-Key pair is a second-order low-pass. The model advances 25 steps in each half period of `clk` (100 ns), with each filter discretised exactly for an input held over the step, so one 600 us calibration costs about 0.1 s of CPU.

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | input | `ckm`, 200 kHz; the modulator follows its level |
| `det` | input real | Detector voltage against `vdr`, in volts, before the 300 kOhm |
| `code[6:0]`, `half` | input | Trim code and half step from `snica_cal` |
| `strobe` | input | Comparator clock |
| `out` | output real | `outp - outn`, in volts |
| `cmp` | output | Taken on the rising edge of `strobe`, high when `out` plus the comparator offset is above zero |

## Parameters

The model reads a file of `name value` lines at time 0 from `+model_params=FILE`, so one compiled image serves every corner and mismatch sample. Without a file it keeps the typical figures written in the module. `+noise_seed=N` adds seeded white noise of `noise_nv` at the input, ahead of the modulator, so the channel's own filters shape it as they shape the amplifier's noise. Without it the model is noiseless.

| Name | Meaning | Where the model bench takes it from |
|---|---|---|
| `input_loss` | Loss of the 300 kOhm and 1 pF source against the switched input | Chopped first stage over its ac gain at 200 kHz |
| `a1_gain`, `a1_pole_hz` | First stage and followers, loaded by the bandpass, signed | Ac gain at 200 kHz with the modulator held, and the phase of the chopped run |
| `a1_cubic`, `lp_cubic` | Compression, y = x (1 - k x^2) | Dc sweeps of the first stage and the low-pass |
| `bp_f0`, `bp_q`, `bp_h0` | Bandpass, centre gain signed (negative inverts) | Biquad fit of its ac response from 50 to 800 kHz, gain scaled to the magnitude at 200 kHz |
| `demod_phase_deg` | Demodulator delay after the modulator | `t_demod` of the channel bench |
| `lp_gain`, `lp_f0`, `lp_q` | Low-pass pair | Fit of its ac response, loaded by the comparator and 1 pF |
| `trim_step_uv`, `trim_half_uv`, `trim_zero_uv` | Trim node per code, half step, and its offset at code 64 | Operating points of the trim path |
| `offset_uv` | Input offset before trim, less the trim node's | Dark output of the transistor channel at code 64 |
| `comparator_offset_mv` | Comparator offset | 0 in the plain runs, which have no mismatch |
| `noise_nv` | Input noise density, detector included | Default 80.3 nV/rtHz, the noise bench's `total_nv` at typ |
| `step_ns` | Time step | 100 ns |

The channel's signs are those of the transistors. The trim node rises by `trim_step_uv` for each code and falls by `trim_half_uv` while `half` is high, and the output rises with `det`, so `snica_cal` keeps a trial bit while `cmp` reads high and converges to the code that nulls `det` plus the offset. `tests/test_model_cal.py` checks this at seven detector levels.

## Model bench

The `model` bench (`make model-check CORNER=typ`) runs `python3 -m snica.model_bench` at one corner. It simulates the trim path, the blocks and the chopped first stage in ngspice through the corner's header and netlist, writes `model.params` in its run folder, and then runs the transistor channel from its operating point at code 64 with no supply ramp and no logic. The detector steps by 300 uV at 40 us, towards zero output, and both outputs are read over the last 5 us before the step and before 110 us. The model runs the same step in Icarus. The bench prints `gain_db` (model), `transistor_gain_db`, `gain_error_db` and `nonlinearity_pct`, a 13-level sweep of the model from -300 to +300 uV at the code that nulls its offset. It exits non-zero when any simulation fails or when the model's sign differs from the transistors'.

| Corner | Model (dB) | Transistors (dB) | Error (dB) | Nonlinearity (%) |
|---|---|---|---|---|
| typ | 62.09 | 62.10 | -0.01 | 0.032 |
| slow | 55.23 | 55.56 | -0.32 | 0.116 |
| fast | 58.80 | 58.87 | -0.07 | 0.012 |

These figures come from `signoff sim signoff/snica.toml model --corner typ,slow,fast -j 2` on the work tree of commit e1feb58, plain runs without mismatch. The core is the extracted layout and every other block is its schematic netlist. The model's figures come from the model, with parameters from those runs. The bench took 81.4 s of CPU at the typical corner (`/usr/bin/time`, at commit b2d815a before the bandpass gain was scaled, which does not change its runs).

With the planted fault `tests/faults/bandpass_r2.patch` applied to a copy of commit e1feb58, the same bench at the typical corner gives 28.32 dB on the model against the row's 54 to 63 dB, and the model still agrees with the transistors within 0.15 dB.

The output's linearity over the full sweep is recorded by `make linearity` in `doc/linearity.md`.
