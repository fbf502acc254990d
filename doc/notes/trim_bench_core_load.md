# Trim bench with the extracted core as its load

The trim bench loads the trim node with the modulator alone, held in one phase, and two capacitors in place of the first stage's gates. With the extracted core in their place (`signoff sim signoff/snica.toml trim --corner typ --samples 0 -j 1`), each operating point of the 128-code sweep needed dynamic gmin stepping under the bench's tightened tolerances (`reltol=1e-5`, `vntol=1e-9`), and the second one fell through gmin and source stepping to a transient operating point. The run had not finished after its 5 minutes.

The bench therefore keeps the modulator as its load, and `modulator` stays in the library's cells beside `core` for it. The capacitors stand for the pair's gates, whose extracted wiring adds about 77 fF a side (see the note on the extracted core's gain).

A later attempt loaded the trim node with the extracted core in one DC sweep of 256 steps, holding the core's inputs while each code settled (`signoff sim signoff/snica.toml trim --corner typ,slow,fast -j 2`, on a branch whose core brought the common-mode loop out as two pins, 2026-12-23, not merged). At typ its figures matched the present bench within 15 uV of offset, 0.1 kOhm and 0.002 LSB. But at each code change the Newton step failed with `node vref is nan`, coming from the trim DAC's kit gates, and ngspice solved the circuit again from scratch: 63 times in 127 steps at typ, against 12 to 18 with the modulator as the load. Ten of the 2250 restarts over the three corners fell through to ngspice's transient operating point, and eight of the 63 runs gave no value or a wrong one (a smallest step of -4347.75 LSB at slow sample 4). The whole run took 3929 CPU seconds. The bench was therefore left with the modulator as its load.

## Sweep in tenths of a code

The restarts were traced in scratch copies of the typ run with the extracted core as the load (`ngspice -b run.sp` with the start-up file that `signoff` wrote), each with the first operating point and a sweep of codes 0 to 16:

| Deck | CPU for codes 0 to 16 |
|---|---|
| `rshunt=1e12` | 22 s |
| `rshunt=1e12` and `itl2=400` | 33 s |
| `rshunt=1e12`, chopper opened for the sweep | 16 s |
| `rshunt=1e12`, code bits driven straight onto the DAC without the kit buffers | 15 s |
| `rshunt=1e12`, the core fed by a bias cell of its own | over 300 s |
| KLU and `rshunt=1e12` | 12 s |
| KLU and `rshunt=1e12`, codes in Gray order | 18 s |
| bits ramped over the middle of each code step, through the kit buffers, 0.1-code points | 48 s |
| KLU, bits ramped without the buffers, 0.1-code points | 6.2 s |

A sweep of the reference by 10 uV in 1 uV steps needed no restart after its first point, so the restarts come from the switches of the DAC changing state within one point, and not from the core's own operating point. Ramping the bits over the middle of each code step, so that no point switches a gate by more than a quarter of the supply, cut them most.

The bench was then run with that sweep (bits ramped over 0.3 to 0.7 of each step and driven onto the DAC directly, KLU, `dc vcode 0 127 0.1` with the integer points kept) on commit d398ad7 with the extracted core as the load (`signoff sim signoff/snica.toml trim --corner typ --samples 0 -j 1` and `--corner slow,fast --samples 0 -j 1`). Its figures are beside those of the present bench at commit ffde413 (`signoff sim signoff/snica.toml trim --corner typ --samples 0 -j 1`), which takes 18 s at typ:

| Figure | Core as the load, typ | Modulator as the load, typ | Core as the load, fast |
|---|---|---|---|
| offset | -23.0 uV | -37.8 uV | 26.2 uV |
| half step | -10.18 uV | -10.19 uV | -9.88 uV |
| output resistance | 271.11 kOhm | 271.01 kOhm | 282.62 kOhm |
| node capacitance | 1.185 pF | 1.307 pF | 1.281 pF |
| smallest step | 0.98421 LSB | 0.98398 LSB | 0.97781 LSB |
| largest step | 1.02318 LSB | 1.02295 LSB | 1.01804 LSB |

The offset moves by 15 uV, which is 55 pA through the 271 kOhm and most likely the gate current of the core's input pair. The capacitors of the present bench draw none. The typ run took 80 s and the fast run about 30 s, but the slow run was stopped by the bench's 5 minutes after 50 restarts, 31 of which fell through gmin and source stepping to ngspice's transient operating point. The bench was left with the modulator as its load.

A shorter sweep would not read the same figures. In 16 stored runs of the present bench (`.ci/run` of commit be8ad2f, samples 1 to 6 at slow and fast and 1 to 4 at typ, swept again in copies), the largest step always fell on a coarse boundary or on the first fine step after it, but the smallest fell anywhere from the fifth to the last fine step of a segment. Codes 8k-2 to 8k+1 around each boundary alone missed the smallest step in 5 of the 16 runs, by up to 0.0042 LSB.
