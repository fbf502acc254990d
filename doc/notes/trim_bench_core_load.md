# Trim bench with the extracted core as its load

The trim bench loads the trim node with the modulator alone, held in one phase, and two capacitors in place of the first stage's gates. With the extracted core in their place (`signoff sim signoff/snica.toml trim --corner typ --samples 0 -j 1`), each operating point of the 128-code sweep needed dynamic gmin stepping under the bench's tightened tolerances (`reltol=1e-5`, `vntol=1e-9`), and the second one fell through gmin and source stepping to a transient operating point. The run had not finished after its 5 minutes.

The bench therefore keeps the modulator as its load, and `modulator` stays in the library's cells beside `core` for it. The capacitors stand for the pair's gates, whose extracted wiring adds about 77 fF a side (see the note on the extracted core's gain).

A later attempt loaded the trim node with the extracted core in one DC sweep of 256 steps, holding the core's inputs while each code settled (`signoff sim signoff/snica.toml trim --corner typ,slow,fast -j 2`, on a branch whose core brought the common-mode loop out as two pins, 2026-12-23, not merged). At typ its figures matched the present bench within 15 uV of offset, 0.1 kOhm and 0.002 LSB. But at each code change the Newton step failed with `node vref is nan`, coming from the trim DAC's kit gates, and ngspice solved the circuit again from scratch: 63 times in 127 steps at typ, against 12 to 18 with the modulator as the load. Ten of the 2250 restarts over the three corners fell through to ngspice's transient operating point, and eight of the 63 runs gave no value or a wrong one (a smallest step of -4347.75 LSB at slow sample 4). The whole run took 3929 CPU seconds. The bench was therefore left with the modulator as its load.
