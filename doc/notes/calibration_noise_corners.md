# Noisy calibration at the slow and fast corners

## What failed

`make cal-noise` (`doc/cal_noise.md`) left 0.2 % of its 1000 parts outside 30 uV at the typical corner, but about 5 % at the slow corner and 2 % at the fast corner. The parts outside end one or two codes from the best code, with residuals up to about 48 uV.

## Cause

The noise that a strobe sees, referred to the input, depends on the corner much more than the input density does. In a scratch testbench of the model held at its null code over 4000 periods (model parameters of the model bench at commit 58ea16d, not kept), the noise at the comparator was 0.62 LSB rms at typ, 1.03 LSB at slow and 0.96 LSB at fast, that is 12.5, 21.1 and 18.8 uV. At the slow and fast corners the bandpass is detuned from the 200 kHz clock, so the gain to the detector falls by 3 to 7 dB while the noise near the bandpass centre still reaches the output after demodulation. Strobes 2 periods apart are correlated by 0.65 at typ, 0.69 at slow and 0.46 at fast, so a vote of five strobes over 8 periods averages the noise of only about 40 us.

The last four trials have no redundancy. A wrong majority there, with the input more than about 1 LSB from the trial's threshold, leaves the part more than 30 uV off.

## Fix

None is in place. `done` must come within 600 us of `enable`, and the search already takes 108 periods, so only 10 more would fit and the votes can't be made much longer. A quieter strobe needs either less noise at the slow and fast corners (a bandpass that tracks the clock, as the architecture's gain budget also asks) or a last trial that averages over a longer time. The share at each corner is listed in `signoff/pending` as `noisy-calibration-share`.
