# Bandpass input resistor

## What failed

The first bandpass run peaked at 275 kHz with 25.9 dB instead of 200 kHz and 20 dB.

## Cause

R1 was drawn 48 um long, which is 96 squares or about 25 kOhm of rppd at 0.5 um width, half the intended value. With the 3 kOhm source, R1 was 28 kOhm instead of 53 kOhm, which raises both the centre frequency and the gain.

## Fix

R1 is now 96 um long (49.5 kOhm with its heads), so that it makes 52.5 kOhm with the source. The same AC run then gave 20.3 dB at 200 kHz with Q of 2.09 at the typical corner.
