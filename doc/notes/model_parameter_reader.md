# Parameter reader of the model

## What failed

With a parameter file given, the model printed `VVP ERROR: %cmp/u operand width mismatch` once for every line and kept its typical defaults, so a slow-corner file gave the typical corner's figures without any failure.

## Cause

Icarus Verilog compiles a `case` statement on a `string` expression into a bit-vector compare of width zero, which never matches at run time.

## Fix

The reader compares names with an `if` chain on `==`, which Icarus handles. An unknown or garbled line now stops the simulation with `$fatal`, and the model bench fails on any `error` or `fatal` printed by `vvp`.
