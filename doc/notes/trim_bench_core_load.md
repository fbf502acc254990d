# Trim bench with the extracted core as its load

The trim bench loads the trim node with the modulator alone, held in one phase, and two capacitors in place of the first stage's gates. With the extracted core in their place (`signoff sim signoff/snica.toml trim --corner typ --samples 0 -j 1`), each operating point of the 128-code sweep needed dynamic gmin stepping under the bench's tightened tolerances (`reltol=1e-5`, `vntol=1e-9`), and the second one fell through gmin and source stepping to a transient operating point. The run had not finished after its 5 minutes.

The bench therefore keeps the modulator as its load, and `modulator` stays in the library's cells beside `core` for it. The capacitors stand for the pair's gates, whose extracted wiring adds about 77 fF a side (see the note on the extracted core's gain).
