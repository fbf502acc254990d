# Sign of the model's bandpass

## What failed

The first model bench run at the typical corner stopped with "model gain is not positive". The model's output fell by 0.378 V for a detector step of -300 uV, where the transistor channel's rose by the same amount.

## Cause

The fit of the bandpass's ac response returns its centre gain signed, -10.9 at the typical corner, because the multiple-feedback bandpass inverts at f0. The model still negated it a second time, as it had done for its unsigned default, so its bandpass did not invert and the crossed demodulator outputs turned the whole channel over.

## Fix

The model now takes `bp_h0` as signed (default -10), and only the demodulator's crossed outputs invert. The same run then gave 62.00 dB on the model against 62.10 dB on the transistors. The bench still compares the two signs and fails when they differ, so a wrong sign anywhere in the model's chain cannot pass as a gain figure.
