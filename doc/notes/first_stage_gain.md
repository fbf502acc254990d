# First-stage gain short of the resistor ratio

The first sizing gave 30 to 33.5 dB at the follower outputs instead of the 37 dB that the load and degeneration ratio promised. An operating-point dump showed two causes. The folding sinks sat at the edge of triode, so the cascode saw a low source resistance, and the short top PMOS sources had about 1 MOhm of output resistance against a 0.55 MOhm load half.

The folding node is now set by the cascode bias branch with margin for the sinks, the sinks are 4 um long, the top sources carry 10 uA instead of 15 uA, and the load half grew to 18 series units of about 57 kOhm. The gain deck now measures 37.0, 36.7 and 36.7 dB at typ, slow and fast with the bandpass input as load.
