# Supply sensitivity of the bias reference

## Cause

The first beta multiplier had no cascodes. MP1's drain sat at `nb` and MN2's drain at `pb`, so both saw the whole supply step. MN2 runs in weak inversion, where its drain voltage moves its threshold, and the loop turns that into a change of the reference current. `pb` then moved 26 to 34 mV per volt against `vdd`, and every output current followed the supply.

## Fix

MP1 and MN2 are now cascoded, and the diodes MN1 and MP2 stay plain, so every drain of the loop is held against its own rail. Two branches of 1 uA make the cascode gates. `nc` is an NMOS diode fed from `pb` through a cascoded PMOS, and `pc` is a PMOS diode fed from `nb` through a cascoded NMOS. The core runs at three 1 uA units per branch instead of five, so the outputs MO1 to MO5 keep their units and their currents.

| Figure | Before | After |
|---|---|---|
| vdd - pb per volt, DC (mV/V), typ, slow, fast | 31.7, 31.3, 33.8 | 1.11, 1.07, 1.34 |
| vdd - pb per volt, 10 kHz (mV/V), typ, slow, fast | 27.4, 31.3, 26.3 | 1.07, 1.19, 1.11 |
| nb per volt, DC (mV/V), typ, slow, fast | not run | 0.62, 0.62, 0.74 |
| nb per volt, 10 kHz (mV/V), typ, slow, fast | not run | 0.59, 0.68, 0.60 |
| Supply current of the bias bench (uA), typ, slow, fast | 31.2, 23.6, 44.4 | 29.0, 22.3, 42.1 |

The figures come from `signoff sim signoff/snica.toml bias --corner typ,slow,fast -j 2` on the schematic. The "after" column was run at commit 684523f, and its rows for the NMOS mirror gate `nb` at commit 71ea000, where the bench reads `nb` against `vss` too and prints the worst of the four figures as `gate_mv`, and the "before" column with the same deck on the reference of commit 46e03b6. The bench's current includes the 19 uA that the outputs deliver to their diodes and the `vcm` divider, so the bias draws 2.2 uA less at typ than before, of which about 0.1 uA is the slightly lower output current. With 10 mismatch samples (`--samples 10`, same commit) the worst sensitivity is 1.13, 1.21 and 1.34 mV/V at typ, slow and fast. At the crossings (`signoff sim crossings/crossings.toml bias --corner fast_hot_low,slow_fast_passives,fast_slow_passives -j 1`, same commit) it is 1.41, 1.31 and 1.16 mV/V.

The output currents move by less than 2 % from before. In a scratch deck of the bias bench with a 0 V source in series with each diode, `ibfs` gave 4.79, 3.68 and 7.08 uA at typ, slow and fast, against 4.82, 3.62 and 6.98 uA before.

## What did not work

A cascode in weak inversion passes a good part of the supply step to its source. At fast and 85 C, a 16 um by 8 um NMOS at 1.4 uA with its gate held moved its source by 17 mV per volt of drain. In the loop, cascodes of 8 um by 4 um, 16 um by 8 um and 16 um by 16 um left MN2's drain moving by 21 to 25, 17 to 21 and 14 to 17 mV per volt at typ and fast, so a longer cascode buys little. Lengthening MN1 and MN2 from 2 um to 4 um lowered the sensitivity at typ from 1.82 to 1.44 mV/V, before the start-up fix below, and 8 um gained only about 0.2 mV/V more at typ and less at fast. These figures come from scratch decks of the bias bench.

A low-voltage cascode on the NMOS side can't be built here. MN1's gate sits at only 0.15 to 0.25 V in weak inversion, which leaves no room for a cascode below it at fast.

## Start-up leakage at 85 C

With ideal cascodes in a scratch deck the sensitivity at fast was still 1.43 mV/V, and it fell to 0.03 mV/V without the start-up devices. The pull-down MS3 (1 um by 1 um) leaked from `pb` with its gate at 7 mV, and its leakage follows `pb`'s voltage to ground, which moves with the supply. MS3 is now 0.5 um by 10 um, which brings that share down to about 0.2 mV/V.

You start the loop from zero current with MS3 as before. The `startup` bench settles in 0.82, 3.81 and 0.82 us at typ, slow and fast (`signoff sim signoff/snica.toml startup --corner typ,slow,fast -j 1`, commit 684523f, core extracted and the other cells from their schematics), well before calibration starts 20 us after the ramp. In scratch transient runs that began with every node of the bias in its zero-current state and the supply already up, the reference reached its final current within 5 us at typ, slow, fast and `fast_hot_low`.

## Margin of the first stage at the fast, hot and low crossing

At `fast_hot_low` (ff, 1.08 V, 85 C) the `startup` bench (`signoff sim crossings/crossings.toml startup --corner fast_hot_low -j 1`, schematic apart from the extracted core) ends with the first stage's common-mode sense 99 mV from its reference at commit 684523f, against the 100 mV that the bench allows. At commit 00d4574 it ended 100.05 mV away and the bench printed 300 us, never settled. A copy of that run folder with the reference of commit 46e03b6 swapped in ended 32 mV away. The old reference delivered about 8 % less current at 1.08 V than at 1.32 V, and the new one does not, so the first stage's tail runs near 7.0 uA there. With RK lengthened from 192 um to 207 um in another copy, which brings `ibfs` near 6.5 uA, the error fell to 28 mV. This is a headroom limit of the first stage at low supply and high temperature, and the bias current was left at its value at the sign-off corners.
