# CMFB amplifier headroom at 1.08 V

The first CMFB amplifier had a tail mirrored from the degenerated `ib` diode, with the same 0.2 V resistor drop as the other sinks. At the slow corner the sense node sat 0.19 V below the reference because the tail and the reference-side input device were both in triode, and the output common mode was not regulated. A resistive tail was tried next, but its current fell by 40 % at the slow corner and the amplifier saturated again.

The tail is now an undegenerated NMOS mirror of the narrow diode `MD0`, which also sets the folding nodes through the cascode bias branch. The input pair is 4 um long for its low threshold, so the tail node stays near 0.3 V at the slow corner. Runs of the gain deck at typ, slow and fast showed the sense node within 50 mV of the reference afterwards.
