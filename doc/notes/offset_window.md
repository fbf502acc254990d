# Offset after trim read too early

## What failed

The first channel run at the typical corner with calibration (`signoff sim ... channel --corner typ`, schematic, no mismatch) gave an offset of 0.04 uV before trim and -2.57 uV after it, with the code still at 64. Nothing in the trim had moved by that much.

## Cause

`done` rose at 660 us and the step came at 700 us, so the window for the offset after trim started only 10 us after `half` fell. The 10 uV half step, about 10 mV at the output, was still settling through the 20 kHz low-pass.

## Fix

The step is now at 740 us and the run ends at 840 us, so the window starts 50 us after `done`. The CI run then gave 0.13 uV before and 0.05 uV after trim at the typical corner.
