# Channel gain at the slow corner

## What failed

The psrr bench at the slow corner measured a channel gain of 52.1 dB, under the 54 dB limit, while the typical corner gave 60.4 dB and the fast one 58.0 dB. The demodulator clock then had no delay against the modulator clock.

## Cause

A scratch transient of the channel at the slow corner with a steady 300 uV input showed 35.5 dB from A1, 19.1 dB from the bandpass and the loss in the demodulator. The bandpass output lagged the ideal demodulation phase by about 60 degrees: 38.5 degrees from the bandpass centre frequency falling to 166 kHz, and the rest from A1, its followers and the bandpass input, which lag by about 20 degrees at every corner. At the fast corner the bandpass leads instead, by about 40 degrees less that lag.

## Fix

The demodulator clock is delayed by 250 ns (18 degrees at 200 kHz) in the benches, one value for every corner. It centres the phase error between the slow and the fast corner at about 42 degrees each, which costs about 2.6 dB at both ends and almost nothing at the typical corner.
