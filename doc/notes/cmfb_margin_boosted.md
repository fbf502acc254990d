# CM loop margin with boosted cascodes

The boosted cascodes raise the output resistance of `first_stage` by more than an order of magnitude, and the CM loop gain rose with it. The first run of `loops` on the second cut gave `cmfb_pm_deg` of 22 degrees at typ with 49 dB of DC loop gain and a 7.3 MHz crossover (`signoff sim signoff/snica.toml loops --corner typ`, schematic). Widening the CMFB pair made it worse, because its gate capacitance loads the CM sense node.

A 100 fF probe on each node of a copy of that run showed which ones matter. Capacitance on the CMFB pair's tail and on `cmo` cost 5 to 7 degrees, while capacitance from `mid` to vss gained 4 degrees, since the bypass capacitors `CFP` and `CFN` and a capacitor on `mid` form a divider that lowers the loop gain above about 1 MHz. Capacitance on `mid` loads no differential signal.

The CMFB pair now has 52 kOhm in each source, the bypass capacitors are 14 um by 14 um (0.29 pF), and `CM` (16 um by 16 um, 0.38 pF) ties `mid` to vss. `loops` gives 59.7, 61.8 and 58.3 degrees at typ, slow and fast with crossovers of 2.7, 2.4 and 2.9 MHz. The larger bypass capacitors put the stage's phase at 200 kHz at -12.9 degrees at typ, close to the first cut's -13.9.

On the extracted core the loop keeps more margin than on the schematic, 67.28 to 72.16 degrees over the three corners with crossovers of 1.72 to 2.13 MHz (loops bench on the split core of commit ffde413, see the note on the first-stage common-mode loop phase margin).
