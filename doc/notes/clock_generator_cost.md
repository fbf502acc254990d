# Clock generator cost in the channel transient

## What failed

The first channel transient at the typical corner advanced about 23 us of simulated time per minute, so one 0.8 ms channel run would have taken about 35 CPU minutes.

## Cause

Each `clkgen` set its non-overlap gap with a chain of six kit delay cells per phase. Every clock edge then rippled through twelve slow cells in each of the two clock generators, and the solver took small steps through every one of them. A 14 us scratch run also showed that `reltol=1e-4` in the sign-off options cost about twice the iterations of the default, and the trim DAC's switch tree takes about half of the device evaluation time.

## Fix

The gap is now set by two kit inverters in each feedback path, which gives about 0.29 ns at the slow corner (a scratch run of `clkgen` alone at ss, 0 C, 1.08 V). The channel and psrr decks use KLU and the default `reltol`. A 40 us scratch run of the channel deck then took 25 s instead of 108 s.
