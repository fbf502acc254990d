# Solver failures at the slow corner

## What failed

Two of the four channel runs at the slow corner (mismatch samples 1 and 3) and two of the three psrr runs at the slow corner stopped with `timestep too small`, naming the nodes `vref` or `det_source`. Every failure fell on a clock edge of the demodulator (145.25 us and 495.25 us in the channel runs).

## Cause

The cause was not isolated. Trapezoidal integration was no cure either: an earlier channel run at the typical corner with `method=trap` stopped the same way at 135 us. The runs had no limit on the time step other than the one ngspice takes from the print step, and a scratch copy of the failing psrr run failed in the same place without KLU, with `rshunt` and with `itl4=100`.

## Fix

The channel and psrr decks cap the time step at 25 ns. The failing psrr run then finished (scratch run of the slow corner at 10 kHz ripple). The channel runs already averaged about 16 ns a step, so the cap adds little time.
