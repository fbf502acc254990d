# CPU time of the model's block runs

## What failed

The first blocks deck of the model bench took 44 s at the typical corner, more than half of the 60 to 90 s that the whole bench may cost.

## Cause

The deck held the trim path together with the first stage and both filters, and ran four operating points, three ac analyses and three dc sweeps on it. Every analysis solved the whole circuit again from its operating point, and with the trim DAC's switch trees each operating point took about 4 s.

## Fix

The trim path has its own deck with its two operating points and one two-point code sweep, and the first stage, bandpass and low-pass share one ac sweep from 100 Hz to 3 MHz and two dc sweeps of 21 points. The whole bench then took 81.4 s of CPU at the typical corner, with the transistor channel run the largest part.
