# Layout of the input amplifier's OTA

layout/lna_ota.py draws lna_ota from the kit's PCells in seven device rows with a routing
channel under each, and the sense resistors on top. It reuses the row, channel and trunk
scheme of layout/filter_opamp.py. Sources and drains leave each row downwards on Metal2, gates
leave upwards on Metal4, each channel holds one Metal3 track for every net that reaches it,
and nets that span more than one channel climb on Metal2 trunks outside the rows, the twins of
a pair at the same distance on either side. The channels' contents are worked out from the
rows' device lists, so a device moved between rows takes its nets along.

| Row | Devices | Arrangement |
|---|---|---|
| 1, 2 | fixed sinks xn1, xn2 (1u/16u fingers) | single fingers alternating a-b in row 1 and b-a in row 2, a substrate tie after every two |
| 3 | xn8, xn9, xn7, cascodes xn5 and xn6, common-mode sinks xn3 and xn4, xnf, xns, xnd | the common-mode sink fingers alternate a-b between the two cascodes |
| 4 | pMOS mirrors, cascodes xp5 and xp6, tails xpt and the four sense tails, xpc | one vdd well |
| 5 | sense pairs xa1, xa2, xb2, xb1 | each in its own well on its source, 6 um apart |
| 6, 7 | input pair xp1 (a) and xp2 (b), 20 fingers of 10u/0.9u a unit | cross-quad d-a-b-d over d-b-a-d in one vdd well, a tie between the units and at both ends |
| top | sense resistors xra and xrb | 8 straight segments each, interleaved segment by segment |

Nothing but the pair's own nets and vdd runs in the channel between the pair's two rows, and
no wire crosses a device. Each rhigh segment is 45.65 um, the schematic's 45 um segment plus
its share of the 7 bends, as in the filter op-amp.

## Noise row

The row on the cell alone is the OTA's input-referred noise at 1 kHz in the input amplifier's
own capacitive feedback (20 units of Cin and one of Cf a side, the bottom-plate load, R1 of the
filter as load), with cm joined to cmg. benches/lna_ota_noise.sp closes the loop at DC through
inductors in place of the pseudo-resistors, so that their noise stays out of the figure, and
takes its operating point by plain Newton from node sets.

Before drawing, the schematic with its wire loads gave 57.6, 55.0 and 62.2 nV/√Hz at tt, ss
and ff (`signoff sim` of the bench through a scratch configuration that includes
signoff/mairo.toml, before the layout key). The limit is 70 nV/√Hz, about 13 % above the worst
corner. That leaves room for the wiring capacitance of the drawn cell, and a pair that lost a
quarter of its transconductance or a sink that doubled its noise would exceed it.

## Results

From `signoff run signoff/lna_ota.toml -j 2`, which passed with DRC clean, LVS matched (44
devices after parallel devices merge) and the fault caught by LVS.

| Figure | Value |
|---|---|
| area of the GDS | 32,619 um² |
| extracted wiring capacitance | 1,120 fF |
| noise at 1 kHz, extracted (tt, ss, ff) | 57.07, 54.56, 61.52 nV/√Hz |

The area is set by the sink rows, whose 16 um gates make each row about 190 um long.

## Channel rows on the extracted cell

With the layout key in signoff/mairo.toml, every bench below simulated the netlist extracted
from build/gds/lna_ota.gds (and the drawn filter op-amp), the other blocks as schematics. The
schematic column is the OTA's schematic with its wire loads, before the key. Each line comes
from `signoff sim signoff/mairo.toml BENCH --corner tt,ss,ff -j 3`, and cmrr from
`--corner tt --samples 3 -j 2`.

| Row | Schematic (tt, ss, ff) | Extracted (tt, ss, ff) |
|---|---|---|
| pm_lna (deg) | 119.1, 123.7, 113.9 | 120.2, 125.1, 114.7 |
| pm_lna_cm (deg) | 70.5, 78.2, 57.0 | 79.0, 87.5, 64.2 |
| lna_loop_gain | 32.38, 34.78, 28.97 | 38.02, 40.61, 34.06 |
| lna_cm_error (mV) | 0.33, 2.53, 3.13 | 0.33, 2.53, 3.14 |
| lna_full_scale (mVpp) | 229.3, 177.0, 277.8 | 232.5, 175.8, 270.9 |
| lna_cm_shift (mV) | 0.022, 0.059, 0.001 | 0.022, 0.060, 0.001 |
| highpass (Hz) | 0.18 at ff | 0.18 at ff |
| gain (dB) | 31.79, 31.81, 31.76 | 31.83, 31.84, 31.80 |
| thd (dB) | -117.9, -115.0, -104.1 | -109.5, -111.9, -100.0 |
| noise (uVrms) | 4.53, 4.39, 4.80 | 4.50, 4.36, 4.76 |
| supply_current (uA) | 73.0 at tt | 73.0 at tt |
| cmrr, samples 1 to 3 at tt (dB) | | 76.98, 76.34, 78.33 |

The extracted loop gain and common-mode margin came out higher than the schematic's. The cause
was not traced. The extracted devices carry the layout's own junction areas, and the
estimated wire loads are gone.

A single-thread run of the channel bench at tt (`signoff sim signoff/mairo.toml channel
--corner tt -j 1`) took 3.85 minutes of wall time on the schematic and 4.90 minutes on the
extracted cell.
