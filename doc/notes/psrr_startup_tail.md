# Start-up tail in the supply rejection of a plain run

## What failed

A plain psrr run at typ with 190 kHz ripple gave 115.1 dB with the bench of commit 5c381c3 and 106.0 dB after its trim search was changed to step the detector towards zero (`signoff sim signoff/snica.toml psrr --corner typ --samples 0 --at fripple=190e3`, schematic). The worst line was the 10 kHz beat both times, and skipping gmin stepping in the operating point moved the same run to 91.0 dB. A figure that moves by 15 dB with the operating-point method is not a supply rejection.

## Cause

Each ripple run starts from an operating point with the clocks at rest, so the differential output starts at zero and rises to the residual offset times the gain (18 mV for a 15 uV residual) with the channel's own step response, which overshoots by about 4 % near 40 us and settles near 75 us. A scratch copy of the bench with the ripple run stretched to 250 us and the ripple off showed this tail as a 10 kHz line of 58.6 uV at the output in the window from 50 to 150 us, 9.4 uV from 60 us, 1.3 uV from 90 us and below 0.4 uV from 100 us. The same copy with the ripple on gave 59.5 uV in the first window and a true worst line of 15.9 uV at 190 kHz (117.4 dB) from 60 us on. So the old window read the start-up of a plain run, not its ripple, and the mismatch samples at 190 kHz, whose lines are near 1.5 mV, were not affected.

## Fix

The ripple run lasts 190 us and reads its lines from 90 to 190 us. The dark output of the trim run is read from 35 to 40 us, where the start-up has settled, so the code lands nearer the best one and the tail is smaller too. With these changes the run above gives 117.7 dB at code 71 with the worst line at 190 kHz.
