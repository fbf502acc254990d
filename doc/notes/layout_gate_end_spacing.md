# Guard rings too close to the gate ends

The first DRC run of the drawn core (`make drc`, `signoff run signoff/core.toml --only drc`) failed 72 times on pSD.i and 69 times on pSD.j. Every MOS unit is drawn by the kit's Magic generator with its gate contact below the channel only, so that drain and source can leave upwards. Without a top contact the generator spaces the guard ring from the gate end by its own diffusion-to-gate rule of 0.07 um, while the KLayout deck asks for 0.30 um between an NFET gate and pSD and for 0.30 um of pSD around a PFET gate. The script now passes `diff_gate_space 0.31` to the generator, which moves the top of the ring up.

The same run found Metal2 closer than 0.21 um between the gate contact and the drain and source straps of the 0.13 um modulator switches, because the generator puts the gate contact 0.22 um from the gate. `gate_to_polycont 0.40` moves it clear. Isolated Metal2 gate pads on the dummies and the 0.3 um via pads below the capacitors missed the 0.144 um2 minimum area, so each dummy gate pad is lengthened and the capacitor via stacks use 0.4 um pads. The second run passed with no error.
