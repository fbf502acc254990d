# Output resistance over corners

## What failed

The output resistance of the cooled output spread from 245 to 332 kOhm between the fast and slow corners with a 60 um by 10 um mirror, against 270 to 330 kOhm. The figures come from a scratch deck of the schematic `trim_output` netlist with an ideal `vdr`.

Once the row `trim_rout` held every mismatch sample and not the plain run only, it failed on the present design. The trim bench was run with CI's draw of samples, which the configuration leaves at its default (`signoff sim signoff/snica.toml trim --corner typ,slow,fast --samples 20 -j 2`, commit d72d704, 2026-12-24, schematic netlists of `bias`, `trimdac`, `trim_output` and `modulator`). 13 of the 60 samples fall outside the band, 5 at typ and 8 at slow.

| Sample | typ (kOhm) | slow (kOhm) | fast (kOhm) |
|---|---|---|---|
| 1 | 270.9 | 329.3 | 281.0 |
| 2 | 274.6 | 334.5 | 281.7 |
| 3 | 268.7 | 326.0 | 279.4 |
| 4 | 270.3 | 328.4 | 279.3 |
| 5 | 270.4 | 328.3 | 281.2 |
| 6 | 269.4 | 327.0 | 280.7 |
| 7 | 271.9 | 330.9 | 278.0 |
| 8 | 270.4 | 328.4 | 280.3 |
| 9 | 274.0 | 333.6 | 280.8 |
| 10 | 271.2 | 329.6 | 280.3 |
| 11 | 270.9 | 329.1 | 280.3 |
| 12 | 269.7 | 326.8 | 281.6 |
| 13 | 270.7 | 329.1 | 280.6 |
| 14 | 273.0 | 332.4 | 280.0 |
| 15 | 268.0 | 324.1 | 283.1 |
| 16 | 273.5 | 333.5 | 278.7 |
| 17 | 272.4 | 330.7 | 283.6 |
| 18 | 272.9 | 332.0 | 280.3 |
| 19 | 267.7 | 324.2 | 279.0 |
| 20 | 272.3 | 331.5 | 279.0 |
| Plain run | 271.0 | 329.4 | 280.4 |
| Sigma of the samples | 1.9 | 3.0 | 1.4 |

The plain runs come from the same command with `--samples 0`. Another draw (`--seed 1`, samples 10001 to 10020, commit 50ee03c with the same circuit) gives 267.9 to 274.7, 324.5 to 334.8 and 278.3 to 287.0 kOhm, with 14 samples outside. A sample that is high at one corner is high at the others, so the spread is a scale factor on the whole curve. In scratch copies of the typ decks with only one kind of mismatch library, resistor mismatch alone gave a sigma of 1.2 kOhm and transistor mismatch alone 1.3 kOhm.

## Cause

The output resistance is Rf/(1 + A), with A = gm times the load at the amplifier's output. Rf and RL are both rhigh, so Rf over the load stays nearly constant, and the output resistance follows 1/gm. The pair's gm comes from the constant-gm reference, which holds it to 1/R of rppd. That moves by +9.5 % and -9 % at the slow and fast corners, and together with A/(1 + A) it gives a ratio near 1.25 between the slow and fast corners, against the 330/270 = 1.22 that the band allows (Design review, Review of the drawn design, finding 15).

The present design departs from that analysis at the fast corner. Scratch copies of the plain trim decks of commit d72d704 printed the pair's operating point and the gain (v(trim_out) - v(vdr)) / (v(trim) - v(vdr)) at 1 kHz.

| Figure, plain run | typ | slow | fast |
|---|---|---|---|
| Output resistance (kOhm) | 271.0 | 329.4 | 280.4 |
| Gain A | -16.3 | -18.0 | -10.0 |
| Rf, from Rout (1 + A) (MOhm) | 4.69 | 6.25 | 3.08 |
| gm of M1 (uS) | 202 | 174 | 234 |
| Load at the output, A/gm (kOhm) | 80.6 | 103.6 | 42.7 |
| Output resistance of MN2 (kOhm) | 329 | 413 | 107 |

MN2 runs with its drain at `vdr`, about 0.2 V and just above its saturation voltage, so its output resistance shunts RL, most of all at the fast and hot corner. There the load halves while gm rises by 16 %, and the output resistance stays near typ. At slow the reference current falls to 0.75 of typ, gm to 0.86, and the output resistance rises to 1.215 times typ's before mismatch. That leaves about 1 kOhm to each bound, and a mismatch sigma of 0.5 to 0.9 % takes samples past both.

Two facts bound any fix. At fast, an output resistance of at least 270 kOhm with Rf at 3.08 MOhm needs A of at most 10.4, so the pair's gm can reach its present 234 uS, and the input noise its present 19.9 nV/rtHz, only because MN2 shunts the load. For slow and typ to give the same output resistance, 1 + A at slow must be 1.33 times typ's, as Rf is, where it is 1.10 now. That takes more gm at slow or a load that grows faster than rhigh, and no resistor of the kit spreads more than rhigh.

## Attempts

| Change | Run | Result |
|---|---|---|
| 60 um by 10 um NMOS mirror | Scratch deck of the schematic `trim_output`, ideal `vdr`, every corner | 245 to 332 kOhm |
| Long mirror (40 um by 10 um) and RL set for the middle of the band | `trim` bench, plain runs | 271.4, 327.6 and 273.6 kOhm at typ, slow and fast |
| RL moved from 62.35 to 62.1 um and then to 62.55 um, after the cascodes moved into the pair's well (note on the cascode wells, commit 0e33d6b) | `trim` bench, 20 samples, with the row on the plain run | 330.74 kOhm at slow with 62.1 um. 271.0, 329.4 and 280.4 kOhm plain with 62.55 um, whose samples (above) reach 267.7 and 334.5 kOhm |
| Tail and cascode bias from vlr across an rppd resistor, RL at 56.5 um (commit 4fdf6fd, returned in commit 50ee03c) | `trim` bench plain and with 20 samples at every corner, scratch decks for gain, noise and rejection | Meets the row, worsens the noise at fast, the 1.1 MHz rejection and the offset at fast (below) |

## Tail from vlr

The pair's tail carries a PTAT current over rppd. In weak inversion gm is that current over n UT, so gm follows 1/R of rppd. A current of `vlr` over an rppd resistor has no PTAT factor, so gm should fall less at the cold slow corner and rise less at the hot fast corner. The attempt held 1 uA through a 200 kOhm rppd (ten 39.8 um units) at `vlr` with a PMOS-input amplifier (4 um by 20 um pair, its 1 uA tail from `pb`) and an NMOS pass device into a PMOS diode referred to `vdd`. RPB filtered that diode's gate in place of `pb`, and RL was shortened to 56.5 um to centre the band.

The trim bench on commit 4fdf6fd (`signoff sim signoff/snica.toml trim --corner typ,slow,fast --samples 0 -j 2` and the same with `--samples 20`, CI's draw, schematic) gave these figures. Gain, noise and rejection come from scratch copies of the bench's plain decks of commits d72d704 and 4fdf6fd, as in the note on supply coupling.

| Figure | Present design (typ, slow, fast) | Tail from vlr (typ, slow, fast) |
|---|---|---|
| Output resistance, plain (kOhm) | 271.0, 329.4, 280.4 | 284.1, 314.2, 282.3 |
| Output resistance, 20 samples (kOhm) | 267.7 to 334.5, 13 outside | 280.7 to 320.2, none outside |
| Offset, plain (uV) | -37.8, 182.1, -36.6 | -45.6, 316.1, -817.7 |
| Offset sigma, 20 samples (uV) | 168.5, 171.2, 164.8 | 170.4, 172.4, 171.7 |
| Current (uA) | 22.6, 16.9, 32.9 | 24.3, 21.8, 27.4 |
| Gain | -16.3, -18.0, -9.98 | -15.5, -18.8, -9.88 |
| Input noise at 200 kHz (nV/rtHz) | 19.2, 20.4, 19.9 | 19.4, 19.3, 22.1 |
| Rejection at 10 kHz (dB) | 63.2, 61.4, 60.0 | 83.7, 80.9, 82.1 |
| Rejection at 190 kHz (dB) | 49.4, 48.9, 47.5 | 50.8, 49.5, 50.5 |
| Rejection at 1.1 MHz (dB) | 50.0, 50.5, 49.8 | 48.9, 48.2, 48.1 |
| Node capacitance printed by the bench (pF) | 1.31, 1.38, 1.35 | 2.72, 2.44, 2.69 |

The band was met with about 10 kOhm to each bound, and the 10 kHz rejection rose by about 20 dB, because the tail no longer follows the supply. The change was not kept, because it made other figures worse. At fast the tail current fell from 13.7 to 10.5 uA a side, gm fell from 234 to 191 uS and the noise rose to 22.1 nV/rtHz. The 1.1 MHz rejection fell by 1.1 to 2.3 dB. The plain offset at fast moved to -818 uV and the fast samples reached -1092 uV, which uses nearly all of the +-1.28 mV trim range. The gain at fast and the current at typ and slow were worse too. The bench's node capacitance doubled, because `vlr` is also RL's return: the output current moves `vlr` through the divider's 20 kOhm, and with it the tail current, so the node impedance fell from 284 kOhm at 1 kHz to 252 kOhm at 100 kHz at typ. Slow sample 1 also gave a broken code sweep (a step of -2991 LSB), where the Newton iteration diverged after a singular matrix at node `f[8]`. The present design gives the same kind of sweep at slow sample 10008 of seed 1, so that sweep is not certain to come from the change.

A second try would take the reference input from a divider of its own. It would still lower gm at fast, so the noise at fast would still rise, for the reason given under Cause.

The design keeps its present bias, and the row stays in `signoff/pending` under `snica:spec:trim_rout`.
