# Timestep failure in the comparator bench

## What failed

One of 20 mismatch samples of the comparator bench at typ (seed 16) stopped with `timestep too small` on node `inp` at 4.0 us, where the strobe falls. The sample still printed an offset, from the searches before the failed step.

## Cause

When the strobe falls, the reset devices pull the drains of the input pair to the supply, and the kick through the gate-drain capacitance of the wide input pair meets the 10 kOhm source resistors. The solver could not cut its step far enough from the long step it had taken during the held state.

## Fix

The transient in each search step has a 10 ns maximum step. The same seed then finished and gave -0.66 mV, and all 20 samples ran at typ, slow and fast.
