# Test conditions

## Corners

| Corner | Process | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| `typ` | tt | 1.2 V | 27 C | typical |
| `slow` | ss | 1.08 V | 0 C | wcs |
| `fast` | ff | 1.32 V | 85 C | bcs |

Rows with mismatch use fixed-seed samples of `signoff`'s default draw at each corner, and the plain run is made too. The crossings of the corners (slow and cold, fast and hot at low supply, passives against transistors) are run outside CI and recorded in `doc/crossings.md`.

## Netlists

Most benches simulate the core (modulator and first stage) from its drawn layout, extracted with capacitance only, and every other block from its schematic netlist. `signoff` puts the extraction of `core` wherever a deck holds `core`, and it keeps `modulator` and `first_stage` in the library's cells as schematics for the two benches that need them.

| Bench | Drawn part simulated as |
|---|---|
| `channel`, `psrr` | Extracted `core`, inside `snica` |
| `noise`, `startup` | Extracted `core` |
| `loops` | Schematic `first_stage`, whose common-mode loop is opened at its pins, and extracted `core` as the load of the trim output's loop |
| `trim` | Schematic `modulator` as the load of the trim node, with two capacitors for the first stage's gates |
| `comparator` | Neither, the comparator alone |
| `flow` | No circuit, the calibration logic routed by OpenROAD and timed at the slow and fast corners of the kit's Liberty with a 5 % derate |
| `core` (`signoff/core.toml`) | Extracted `core` |

## Benches

In the channel bench the logic runs as RTL in Icarus through d_cosim, and its outputs enter the channel through kit buffers. `enable` rises 20 us after the supply ramp, `done` 550 us later, and the 300 uV step comes 40 us after `done`, once the released half step has settled, so a run lasts 0.70 ms. The demodulator clock is delayed by 250 ns against the modulator clock, the same at every corner. The deck decouples the reference `vref` with 10 pF and sets `abstol` to 10 pA (`doc/notes/channel_solver_stops.md`). The psrr bench trims each mismatch sample in a 100 us run before its 150 us ripple run (`doc/psrr_seeds.md`).

## Limits of the figures

ngspice transients are noiseless, so the offset figures of the channel bench carry no noise. On silicon each strobe sees about 15 uV rms at the input, which the majority vote on bits 1 and 0 is there to absorb.

The noise figure is an estimate from `.noise` with the choppers held in one phase, at 200 kHz and referred to the detector source, up to the bandpass outputs. `amplifier_nv` leaves out the trim path, and the difference from `input_nv` is the cooled trim output's share. The trim node lies ahead of the modulator, so its flicker noise is not chopped away, and the 200 kHz figure does not show it. The noise bench prints the trim node's noise at 1 kHz as `trim_nv_1k` and writes its spectrum from 10 Hz to 20 kHz for the noise plot.

The lowest line of the supply rejection is the one at 190 kHz, next to the chopper frequency (74.81 dB at slow in the sign-off run of commit 5e54668).

The records of earlier runs, the CPU time of the benches and the commands run on a fresh clone are kept in `doc/records.md`.
