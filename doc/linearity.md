# Output linearity

The channel's output is swept against the detector voltage from -300 uV to +300 uV on the
real-number model, in 61 equal levels held for 200 us each, with the trim code
that nulls the model's offset. The nonlinearity is the largest deviation of the settled output
from its least-squares line, in percent of that line's full scale. The specification's stretch
limit is 0.5 %.

Each corner's parameters come from the model bench at that corner, which simulates the blocks in
ngspice with the core extracted and every other block from its schematic. The sweep itself runs
on the model in Icarus, not on transistors. You can repeat it with `make linearity`.

## Results

| Corner | Code | Slope (dB) | Nonlinearity (%) | Worst level (uV) | Status |
|---|---|---|---|---|---|
| typ | 66 | 62.05 | 0.0023 | 300 | met |
| slow | 55 | 54.93 | 0.0036 | 300 | met |
| fast | 67 | 58.75 | 0.0148 | -300 | met |

These figures come from `make linearity` on commit 00c91bf, on the model with parameters from `signoff sim signoff/snica.toml model --corner CORNER` (plain runs, no mismatch sample), 0 of 3 corners failed or missed.
