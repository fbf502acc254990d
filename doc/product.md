# SNICA product description

SNICA is a one-channel chopper readout for antenna-coupled NMOS terahertz detectors, a hard IP block in IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C). It lifts the detector's microvolt DC output, seen through 300 kOhm and 1 pF, by about 60 dB to a differential DC voltage, trims its own offset at every power-up, and rejects ripple on the supply that it shares with the chip's scanning logic.

```
 det  (300k, 1p) --+                                                            +--> outp
                   | modulator   first stage + followers  bandpass x2  demod      |
                   +--[4 TG]--->[A1, 37 dB]--->[SF]-------->[MFB, 20 dB]-->[4 TG]-->[SK x2, 6 dB]
 trim (300k, 1p) --+    ^             ^                        ^             ^      |  +--> outn
        ^              ckm           bias                     bias          ckd     |
        |                                                                           v
 [cooled output, Rf/16] <-- vref->[7-bit two-level DAC] <--code, half-- cal logic <--cmp-- StrongARM
```

## Operation

The detector signal is modulated to 200 kHz, amplified by a resistively degenerated PMOS first stage and by a multiple-feedback bandpass on each side, demodulated and low-pass filtered. The bandpass is selective, with a low Q (about 2.1), so gain and phase hold while the RC product spreads over corners.

At power-up the calibration logic `snica_cal` searches a 7-bit trim code. The trim DAC drives the second modulator input through a cooled 300 kOhm output, and a StrongARM comparator reads the sign of the output. The detector must be dark during the calibration. The trimmed offset holds at the temperature of the calibration. The cooled trim output's own offset moves with temperature ahead of the modulator, so with its code held a part calibrated at 27 C misses the 30 uV of the offset row at 0 C and at 85 C. Start a new calibration (a rising edge of `enable`, with the detector dark) after the die temperature has moved. The logic runs from `ckm` and holds code 64 from reset. A rising edge of `enable` starts a calibration from code 64, and a falling edge neither stops it nor changes `code` or `done`. Each trial is made with `half` high, so that the kept code rounds. The search makes eight trials, each at the present code, and after each it moves the code up or down by 32, 16, 8, 4, 4, 2 and 1 codes, clamped at 0 and 127, while the last trial keeps the code or drops it by one. The steps add up to 67, so a wrong decision of the first four trials within 4 codes of its threshold is undone by the later ones. The first four trials last 14, 12, 8 and 6 periods and take one strobe each. The last four have no such redundancy, so each lasts 19, 19, 17 or 13 periods and is decided by a majority of five strobes. `done` rises 108 periods after the start, 550 us after `enable` with its synchroniser.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V supply and ground |
| `det` | input | Detector node |
| `vdr` | output | Detector return and trim zero, about 0.2 V |
| `vref` | input | DAC reference, 0.5 V |
| `ckm`, `ckd` | input | 200 kHz modulator and demodulator clocks |
| `c0` to `c6`, `half`, `strobe` | input | Trim code, half-step and comparator clock from the logic |
| `cmp` | output | Comparator decision, high when `outp` > `outn` |
| `outp`, `outn` | output | Differential DC output, common mode `vcm` |

The calibration logic is a separate block of standard cells, placed and routed by the kit's OpenROAD flow (`flow/run.sh`).

| Port | Direction | Function |
|---|---|---|
| `clk` | input | `ckm`, 200 kHz |
| `rst_n` | input | Asynchronous reset, active low |
| `enable` | input | A rising edge starts a calibration |
| `cmp` | input | Comparator decision |
| `code[6:0]` | output | Trim code |
| `half`, `strobe` | output | Half-step and comparator clock |
| `done` | output | Calibration finished |

## Blocks

The leaf cells are xschem schematics in `cells/xschem`, and the levels above them are SPICE in `cells/spice`. `trimdac`, `trim_output` and `core` are drawn by hand as schematics. The other leaves are still written by the scripts in `scripts/schematics`, which `make test` checks against them. `core` holds the modulator and the first stage through their symbols, and it is the one cell with a layout.

The trim DAC divides `vref` in two levels. A coarse rppd string of 16 segments (844 Ohm each, 2 uA) has one switch at each segment end, and the selected segment is bridged by a fine string of 1024 coarse units (8 times 108 kOhm) with a three-level thick-oxide tree, so the coarse switches carry only 2 nA. Kit gates decode the code, and `half` raises the reference tap `dref` by a sixteenth of a segment. The DAC has 188 devices against the first cut's 458.

The cooled trim output holds the trim node at 300 kOhm and 1 pF with a 4.8 MOhm rhigh resistor Rf from an inverting amplifier of gain 15, so Rf's noise at the node falls by a factor of 4. Only the amplifier's gate, Rf and a 0.36 pF cap_cmim touch the trim node. The DAC tap drives a second input pair at a tenth of the main pair's current, which steers its step into the gain node, so the step reaches the trim node divided by the loop gain (`doc/notes/trim_injection.md`).

The first stage shares one tail between two 3.9 kOhm degeneration halves, so the tail's noise is common mode, and a one-transistor booster on each folding node holds A1's input capacitance to about 0.23 pF per side (`doc/notes/first_stage_noise.md`, `doc/notes/first_stage_input_capacitance.md`).

## Layout

`layout/core.tcl` draws `core` in Magic with the kit's device generators (`make layout`, picture from `make picture`). The input pair is 20 units in ABBA order with a dummy at each end, and the four modulator switches of each ring sit beside it behind a dummy switch. The load strings, the degeneration halves and the sink resistors are interleaved bars with dummy bars at their ends, and the tail, sink and booster transistors are matched rows. A small channel router joins the stubs of Metal2 with one Metal3 track per net and channel and Metal4 risers between channels. The channel below the pair holds a `vss` track between the input tracks and the tail row's, because uneven coupling from `vdd` and the tail into `inp` and `inn` had cost the supply rejection (`doc/notes/extracted_input_coupling.md`). `layout/extblock.py` marks the rppd bodies, which Magic leaves out of the GDS. `signoff/core.toml` runs DRC, LVS, the C-only extraction and the core's gain row on it, and every bench of `snica.toml` that holds `core` simulates its extraction in place of its schematic.
