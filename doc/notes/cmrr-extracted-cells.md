# CMRR with the drawn cells extracted

The CMRR row is a stretch row (at least 70 dB at 1 kHz, ten mismatch samples at tt), which
gates nothing. With the input amplifier's OTA and the comparator simulated from their merged
extractions, one of its ten samples fell below the limit.

| Netlists | Run | CMRR over ten samples at tt (dB) |
|---|---|---|
| OTA before the common-mode repair, schematic | CI 5fb10a2 | 70.31 to 91.83 |
| OTA after the second repair, schematic | `signoff sim signoff/mairo.toml cmrr --corner tt --samples 10` on the repair's branch | 70.27 to 91.53 |
| OTA first drawing, merged extraction | note on the OTA's layout | 68.63 to 92.70 |
| OTA redrawn, comparator drawn, both merged | CI f98c36e | 69.85 to 103.70 |

The extracted cells hold other devices than the schematics, so every sample draws another
mismatch, and the sets compare only in distribution. All four sets put their lowest sample
within 1.7 dB of 70 dB, so the row had no margin on the schematic either.

## What was tried

In scratch copies of the project, the mismatch of one group at a time was turned off with the
kit's mm_ok=0, and samples 1 and 2 of the CMRR bench were run at tt (69.85 and 79.27 dB with
every device mismatched):

| Mismatch turned off | Lower and higher of samples 1 and 2 (dB) |
|---|---|
| the input capacitors of lna.spice | 90.36, 101.28 |
| every MOS device of the OTA | 87.89, 88.15 |
| the OTA's input pair alone | 87.82, 89.83 |
| the OTA's sense devices and resistors | 72.81, 82.76 |
| the OTA's sinks and the sense mirror | 72.91, 82.70 |
| the resistors of rbank | 69.85, 79.27 |

Whether mm_ok=0 keeps the random draws of the devices after it in the netlist was not checked,
so these runs point at the input pair and the input capacitors without proving it.

A longer input pair (400u/1.5u in place of 400u/0.9u, in the schematic and in the drawing's size
table) gave 66.18 to 96.53 dB over ten samples, with two below 70 dB, and was not kept. This is
the first recorded attempt at the row's margin.
