# Trim node spectrum of the noise bench

## What failed

The first version of the noise bench's spectrum output stopped both runs of `signoff sim signoff/snica.toml noise --corner typ,slow --out build/noise_dev` (commit 1f8ff13 with the deck's new lines) with `no such vector onoise_spectrum`, so the bench printed no figures.

## Cause

A `.noise` run of one frequency leaves one plot, the spectrum, which is why the bench's four single-frequency runs can read `inoise_spectrum` and `onoise_spectrum` directly. A swept run leaves two plots, the spectrum and the integrated noise, and the integrated one is current when the run ends.

## Fix

The deck steps back to the spectrum with `setplot previous` before `wrdata`. A scratch deck of one RC section showed the order of the plots and the fix. The swept run comes after the four printed figures, so they do not change.
