# Comparator offset from the SR latch load

## What failed

The first `comparator` had the NAND SR latch driven directly by the StrongARM nodes `xn` and `xp`. The comparator bench gave an offset sigma of 5.9 mV over 20 samples at the typical corner, and a scratch run of the same search without mismatch still found -5.1 mV.

## Cause

The input capacitance of a NAND input depends on the state of its output, and the latch holds opposite states on its two gates. `xn` and `xp` therefore saw unequal loads while they discharged, which acts as an offset that follows the previous decision. Larger latch devices only brought the sigma to 4.8 mV.

## Fix

Each StrongARM node now drives a kit inverter, and a NOR SR latch follows. During reset both inverter outputs are low, so the StrongARM sees equal loads whatever the latch holds. The search without mismatch then found 0.04 mV, and the bench gave a sigma of 1.7 mV at typ.
