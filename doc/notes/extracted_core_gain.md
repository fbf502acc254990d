# First-stage gain of the extracted core at the slow corner

On the extracted core (C-only extraction, `signoff sim signoff/core.toml core --corner typ,slow,fast -j 2`) the first stage gives 35.84, 34.81 and 36.68 dB at typ, slow and fast, against 36.1, 35.1 and 36.9 dB from the schematic. The slow corner misses the 35 dB bound of the core's row by 0.19 dB, and every corner loses 0.2 to 0.3 dB.

Wiring capacitance was the first suspect. With Metal2 along the whole drain and source strips, the folding nodes carried 231 fF (`xa1_fp`) and 255 fF (`xa1_fn`) of wiring in `build/extracted/core.spice` (`make pex`), most of it from the pair and the sink array. The generator now places the Metal2 vias only at the top tenth of each strip, where the stub leaves. That brought the folding nodes down to 183 and 207 fF and the outputs `op` and `on` to 74 and 71 fF, and left the gain where it was (34.814 dB at slow, same run). The capacitance is therefore not what costs the gain.

Splitting the degeneration resistors into two series bars each adds a pair of contact heads to every 3.9 kOhm half. Drawing `RSP` and `RSN` as one 60 um bar each gave 34.853 dB at slow (same run, scratch variant of `layout/core.tcl`, not kept, because it gives up the interleaving), so the heads explain only 0.04 dB. The rest of the loss was not traced to one element. At 200 kHz the gain sits close to the output pole that the load strings set with the output nodes' capacitance, so the extracted junction and wiring capacitance there costs a few tenths of a dB.

## Fix

Each load unit was lengthened from 156 to 176 um (about 13 % more load resistance), in the schematic generator and in `layout/core.tcl` alike. The core bench on the extracted core then gives 35.52 dB at slow and 37.49 dB at fast (`signoff sim signoff/core.toml core --corner typ,slow,fast`), and `signoff run signoff/core.toml` passes DRC, LVS and the layout fault with the longer strings. A scratch step to 164 um gave only 35.03 dB at slow, too close to the bound.
