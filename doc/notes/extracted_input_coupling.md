# Supply coupling into A1's inputs in the extracted core

## What failed

The first psrr run on the extracted core (`signoff sim signoff/snica.toml psrr --corner typ --samples 0 --at fripple=190e3`, branch of the drawn core with the trim output of that time) gave 57.98 dB, with the worst line the 10 kHz beat, against 106.3 dB for the same bench on the schematic core. The 10 kHz and 1.1 MHz runs at typ gave 63.9 and 101.7 dB.

## Cause

The C-only extraction (`make pex`, `build/extracted/core.spice`, coupling summed per pair of nets) put 3.85 fF between `vdd` and `inp` but 0.70 fF between `vdd` and `inn`, and 2.04 fF between the tail node `xa1_rt` and `inp` against 0.14 fF to `inn`. A chopped input sees a supply ripple through an uneven pair of capacitors as a differential signal ahead of the gain. Two places in `layout/core.tcl` gave the imbalance. The first `vdd` ring stub of the modulator's PMOS row ran beside the drain stub of an `inp` switch, with no stub of the same kind beside `inn`. And in the channel below the pair, the router packed the `rt` track of the tail row directly beside the `inp` track.

## Fix

Each of the modulator's two rings now starts with a dummy switch (every terminal on the ring's net), so the ring stub sits beside a dummy instead of an input. The channel below the pair holds a `vss` shield track along its whole width, between the tail row's tracks and the input tracks. The dummies' drain and source pads of Metal2 were then below the layer's minimum area (DRC M2.d, four pieces), because no stub leaves a dummy. The script lengthens those pads to 0.2 by 0.745 um on dummies narrower than 2 um (on wider ones the kit's pads are long enough, and a longer pad there would float), and `signoff run signoff/core.toml` then passed DRC, LVS, pex, the core's row and the fault.

The extraction of the fixed layout gives 1.11 fF from `vdd` to `inp` and 0.69 fF to `inn`, and no coupling from `xa1_rt` above 0.1 fF to either input. The wiring capacitance of `inp` is 78.9 fF and of `inn` 70.1 fF. The `vss` loading stays uneven (20.2 fF on `inp` against 5.4 fF on `inn`); it is a capacitance to ground, which the ripple does not drive.

On the fixed layout the psrr bench gives, at typ, 63.8, 73.6 and 119.6 dB at 10 kHz, 190 kHz and 1.1 MHz, and at fast 60.1, 73.7 and 108.8 dB. With the two mismatch samples at fast it gives 60.08 to 60.18 dB at 10 kHz, 69.4 to 74.4 dB at 190 kHz and 102.8 to 105.8 dB at 1.1 MHz (`signoff sim signoff/snica.toml psrr --corner fast -j 5`, extracted core). The 10 kHz line did not move with the fix (63.9 dB at typ before it, 63.8 after), so the layout does not set it. At fast it holds only 0.08 dB of margin. The schematic design of the first cut gave 61.5 dB there, before the trim output was cooled and cascoded; no run separates the trim output's share from the rest since.
