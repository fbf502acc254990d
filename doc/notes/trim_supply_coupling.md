# Supply coupling of the cooled output

## First cut

With the cascode gate of the tails taken from an NMOS diode, the first cut of `trim_output` rejected a supply sine at the trim node by 64.8, 50.6 and 42.7 dB at 10 kHz, 190 kHz and 1.1 MHz at the typical corner. The tail current moved with the supply, so the cascode gate was moved to a long PMOS diode referred to `vdd`, with a capacitor to `vdd`. That gave 66.2, 57.3 and 53.4 dB at typical. Both sets came from a scratch AC deck of the schematic netlist with ideal `vdr` and DAC inputs, before the input pair was cascoded and enlarged. That deck's bias connection was not recorded, so its figures can't be compared directly with the ones below.

## Present design

The figures below were measured on commit d5773f8 on 2026-12-23, on the schematic netlist `build/xschem/trim_output.spice`. The scratch decks load the cell as the `trim` bench does, with `bias`, `trimdac` at code 64 through kit buffers, the held modulator with 0.3 pF gates, the detector's 300 kOhm and 1 pF returned to `vdr`, and 5 fF on the trim node. They use the kit's corner libraries as `signoff` writes them, and the `_mismatch` libraries with `.option seed=1`, `2` and `3` for the three mismatch samples. The cell and `bias` share one AC supply source, and the DAC and modulator have a clean one. Supply rejection is -20 log10 of |v(trim) - v(vdr)| per volt of supply. The input noise is the amplifier's at 200 kHz with its trim gate driven from `vdr`, and it includes the noise of the DAC outputs and of the bias filter. The gain is (v(trim_out) - v(vdr)) / (v(trim) - v(vdr)) at 1 kHz with the loop closed.

Each entry gives the plain run, then the worst of the three mismatch samples in parentheses.

| Figure | Requirement | typ | slow | fast |
|---|---|---|---|---|
| Supply rejection at 10 kHz (dB) | at least 66 | 63.2 (63.2) | 61.4 (61.3) | 60.0 (59.9) |
| Supply rejection at 190 kHz (dB) | at least 66 | 49.4 (49.4) | 48.9 (48.8) | 47.5 (47.4) |
| Supply rejection at 1.1 MHz (dB) | at least 66 | 50.0 (49.9) | 50.5 (49.9) | 49.8 (49.5) |
| Input white noise at 200 kHz (nV/rtHz) | at most 15 | 19.3 (19.4) | 20.4 (20.6) | 19.9 (20.0) |
| Supply current (uA) | at most 25 | 22.6 (22.8) | 16.9 (17.1) | 32.9 (33.1) |
| Gain to the far end of Rf | -15 within 10 % | -16.3 (-16.5) | -18.0 (-18.2) | -10.0 (-9.95) |
| Node capacitance of the cell alone, plain run (pF) | 1 within 10 % | 1.00 | 1.05 | 1.07 |

The other rows come from `signoff sim signoff/snica.toml trim loops --corner typ,slow,fast -j 2` on the same commit and date (schematic), with 20 mismatch samples for the trim bench.

| Figure | Requirement | typ | slow | fast |
|---|---|---|---|---|
| Input offset sigma, 20 samples (uV) | at most 300 | 168.5 | 171.2 | 164.8 |
| Output resistance, plain run (kOhm) | 270 to 330 | 271.0 | 329.4 | 280.4 |
| Output resistance, 20 samples (kOhm) | 270 to 330 | 267.7 to 274.6 | 324.1 to 334.5 | 278.0 to 283.6 |
| Phase margin of the loop (deg) | at least 45 | 72.1 | 72.0 | 76.7 |

Mismatch moves the rejection by less than 0.7 dB, so the coupling is a common-mode effect and not one of matching. With the DAC and the modulator on the rippled supply too, the rejection at 1.1 MHz falls to 46.4 to 47.0 dB, because the supply of the DAC and modulator alone gives 54 to 55 dB there. The input pair makes 57 to 62 % of the noise power (15.1 to 15.7 nV/rtHz on its own), the NMOS mirror about 22 %, and the DAC and its pair most of the rest.

Rf follows rhigh by about +33 % and -34 % at the slow and fast corners, so holding the output resistance within 10 % of 300 kOhm takes a gain of about -18 and -10 there. The gain row as written and the output resistance row can't both hold over that spread. The `trim_rout` row now holds every mismatch sample, and samples fall outside 270 to 330 kOhm at typ and slow (see the note on the output resistance over corners).

## Cause

The tail current follows the supply because the bias voltage `pb` does not. `pb` moves by 27.4, 31.2 and 26.3 mV per volt of supply against `vdd` at typ, slow and fast, so the reference current of `bias`, and every copy of it, follows the supply. RPB with CPB and the tail gates has its pole near 60 kHz at fast, so at 10 kHz the tail (20 uA at typ) moves by 6.1, 6.0 and 6.6 uA per volt.

The NMOS mirror turns that common-mode current into an error at the trim node. Its small-signal current ratio is 0.982, 0.981 and 0.951 in place of 1, because the diode MN1 runs with only 0.22, 0.24 and 0.21 V across it, against saturation voltages of 0.16, 0.14 and 0.20 V, so its output conductance is 1.9, 1.8 and 4.5 % of its transconductance. MN2's drain is held by the loop at the level of `vlr`. The current that the mirror fails to copy, 63, 70 and 187 nA per volt, is the largest term at the output node, and the error at the trim node is 0.69, 0.85 and 1.00 mV per volt at 10 kHz. The same path carries the noise of RPB to the input (2.4 to 3.7 nV/rtHz).

Holding `pbf` to `vdd` for AC (1 F from `pbf` to `vdd` in a scratch copy) shows the share of each path.

| Scratch change | typ (10 kHz, 190 kHz, 1.1 MHz) | slow | fast |
|---|---|---|---|
| None | 63.2, 49.4, 50.0 | 61.4, 48.9, 50.5 | 60.0, 47.5, 49.8 |
| `pbf` held to `vdd` | 94.1, 70.3, 64.5 | 90.5, 66.7, 62.1 | 92.5, 71.7, 65.7 |
| `pbf` and `pcs` held to `vdd` | 115.8, 83.1, 64.6 | 108.7, 79.5, 62.8 | 114.6, 84.1, 66.0 |

A third path remains at 1.1 MHz, and it has not been traced.

## Effect on the channel

The channel's 10 kHz line comes from the trim output. The psrr bench's deck was run with `signoff sim signoff/snica.toml psrr --corner CORNER --samples 0 --at fripple=10e3 -j 1` (commit d5773f8, 2026-12-23, the core from its extracted layout and every other cell from its schematic), and copies of the run's deck were changed and run with ngspice and `python3 -m snica.psrr_post`. Each run found the same trim code (66 at typ, 67 at fast).

| Run | typ (dB) | fast (dB) |
|---|---|---|
| As designed | 63.81 | 60.11 |
| Trim output on a clean supply with its own copy of `bias` | 112.98 | 98.74 |
| Trim output and its copy of `bias` alone on the rippled supply | not run | 60.08 |

The channel's figure lies within 0.7 dB of the trim node's rejection at both corners, because the trim node is referred to the input with a gain of one.

## Fix

No change inside `trim_output` was found that raises the 10 kHz line.

| Attempt (scratch deck, fast corner) | Result |
|---|---|
| Mirror ratio 1.000, cascodes 200 um by 2 um, cascodes in their own wells | each within 0.2 dB |
| Mirror 160 um by 10 um, to lower its saturation voltage | 55.1 dB at 10 kHz and an offset of -7.3 mV, because MN1's gate falls to 0.10 V |
| Sinks from `pcn` at the cascode sources taking half or 70 % of the pair's current | 63.8 to 64.2 dB at 10 kHz, but offsets of -1.2 to -1.6 mV and 200 to 206 kOhm |

A larger filter on `pbf` works, but it needs a corner below about 4 kHz at fast, a time constant near 40 us, so the tail would still be settling when the channel bench starts calibration 20 us after the supply ramp. The tail gates also draw 0.30, 0.11 and 1.0 nA through RPB at typ, slow and fast, and a larger resistor turns that into an error on the tail current. The mirror can't be given more drain voltage, because the output must equal the trim node at DC and so sits near `vdr`. The coupling therefore has to be removed where it starts, in the supply sensitivity of the reference that drives `pb`, or by a supply-independent bias for the cooled output.

## Supply-independent reference

The bias reference was cascoded so that `pb` follows `vdd` within 1.1 to 1.4 mV per volt (see the note on the supply sensitivity of the bias reference). Nothing inside `trim_output` was changed. The scratch decks above were built again from the trim bench on the schematic netlists of commit 684523f, with `bias` and the cell on one AC supply and the DAC and modulator on a clean one. Each entry gives the plain run, then the worst of the three mismatch samples in parentheses. The same decks with the reference of commit 46e03b6 swapped in gave 63.2, 61.4 and 60.0 dB at 10 kHz, as in the first table. The mismatch runs used the `_mismatch` libraries with `.option seed=1`, `2` and `3`.

| Figure | Requirement | typ | slow | fast |
|---|---|---|---|---|
| Supply rejection at 10 kHz (dB) | at least 66 | 83.7 (83.6) | 80.8 (80.6) | 81.5 (81.3) |
| Supply rejection at 190 kHz (dB) | reported | 50.6 (50.5) | 49.7 (49.6) | 49.9 (49.7) |
| Supply rejection at 1.1 MHz (dB) | reported | 49.7 (49.7) | 50.1 (49.8) | 49.3 (49.2) |

The 10 kHz line now holds its row with about 14 dB to spare. The lines at 190 kHz and 1.1 MHz move by about 1 dB. At those frequencies `pb` still follows the supply poorly, by 8.2 and 23.9 mV per volt at typ in a copy of the `bias` bench's run at commit 684523f with its AC line moved, because the capacitance of the node to ground works against the 1/gm of the PMOS diode. Those lines were not traced further, as the design table only reports them.

The channel's psrr bench at 10 kHz gave the following, from `signoff sim signoff/snica.toml psrr --corner CORNER --samples 0 --at fripple=10e3 -j 1` with the core from its extracted layout and every other cell from its schematic. The "before" figure at fast comes from a copy of the fast run folder of commit 00d4574 with the reference of commit 46e03b6 swapped into its netlist, run with ngspice and `python3 -m snica.psrr_post`. Commit 00d4574, whose reference ran one unit per branch, gave 78.73 dB at fast.

| Run | typ (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| Reference of commit 46e03b6 | 63.81 (commit d5773f8) | not run | 60.11 |
| Cascoded reference, commit 684523f | 82.26 | 77.53 | 80.08 |
| Same, two mismatch samples (`--samples 2`) | 81.93 to 82.33 | 77.46 to 77.55 | 79.95 to 80.05 |

The noise and loop benches moved little (`signoff sim signoff/snica.toml noise --corner typ` and `--corner slow`, and `loops --corner typ`, commit 684523f, core extracted). The input noise is 38.63 nV/rtHz at typ and 39.06 at slow, and a copy of the typ run with the old reference gives 38.32. The extra 0.3 nV/rtHz comes from the trim path, since the amplifier's figure stays at 25.77. The trim loop's phase margin is 72.1 degrees at typ, as before. The trim bench with its 20 mismatch samples (`signoff sim signoff/snica.toml trim --corner typ,slow,fast -j 1`, commit 684523f) gives an offset sigma of 220, 221 and 218 uV at typ, slow and fast and a current of 22.0 to 33.9 uA. The new devices of `bias` change every sample's draw, so these sigmas compare with the 168.5 to 171.2 uV and the 256 to 263 uV of the two earlier draws, not with either alone.
