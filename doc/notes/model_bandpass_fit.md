# Bandpass fit at the chopper frequency

## What failed

With the bandpass fitted over 50 to 800 kHz, the model's gain read 0.10, 0.44 and 0.10 dB below the transistor channel's at the typical, slow and fast corners. The slow corner was close to the 0.5 dB that the specification allows.

## Cause

The least-squares biquad read the bandpass's magnitude at 200 kHz 1.1 to 1.3 % low at every corner (8.72 against 8.84 at slow), because the op-amp's finite bandwidth bends the measured response away from a pure biquad. The chopped signal's fundamental carries almost all of the channel's gain, so that error reaches the output in full.

## Fix

The bench scales `bp_h0` so that the fit's magnitude at 200 kHz equals the simulated one, and keeps the fitted f0 and Q. The errors then became -0.01, -0.32 and -0.07 dB. The rest of the slow corner's error was not traced. A frequency-domain sum over the odd harmonics of the measured first-stage and bandpass responses predicts the slow channel within 0.04 dB of the model, so the missing 0.3 dB lies in what the block runs leave out, most likely the settling of the two runs. The transistor channel starts from its dc operating point and the model from rest, and at slow the transistor output still moves by 3.8 mV between the windows at 30 and 35 us before the step and by 1.2 mV over the last 10 us after it, where the model settles on its own trajectory. The chain's phase near 127 degrees at slow, where one degree moves the gain by about 0.2 dB, is the other candidate.
