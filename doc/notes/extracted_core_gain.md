# First-stage gain of the extracted core at the slow corner

On the extracted core (C-only extraction, `signoff sim signoff/core.toml core --corner typ,slow,fast -j 2`) the first stage gives 35.84, 34.81 and 36.68 dB at typ, slow and fast, against 36.1, 35.1 and 36.9 dB from the schematic. The slow corner misses the 35 dB bound of the core's row by 0.19 dB.

The loss comes from wiring capacitance on the high-impedance nodes, read from `build/extracted/core.spice` (`make pex`). The folding nodes carry 231 fF (`xa1_fp`) and 255 fF (`xa1_fn`) of wiring, most of it Metal2 over the drain and source strips of the pair and the sink array. The largest parts are 67 fF from `fp` to `sp` in the pair, 65 fF to `vss` and 46 fF to `rs1` in the sink array. The outputs `op` and `on` carry 78 and 75 fF, and the pair's gates `inp` and `inn` 79 and 74 fF.

The next step is to shorten the Metal2 on the drain and source strips of the pair and the sinks (the generator's `viasrc` and `viadrn` coverage, with the stub taken from the strip's end), and to route `fp` and `fn` in one channel between the sink array and the pair instead of across the whole sink row. Neither has been tried yet.
