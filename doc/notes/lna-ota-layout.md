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
| 1, 2 | fixed sinks xn1, xn2 | single fingers alternating a-b in row 1 and b-a in row 2, a substrate tie after every two |
| 3 | xn8, xn9, xn7, cascodes xn5 and xn6, common-mode sinks xn3 and xn4, xnf, xns, xnd | the common-mode sink fingers alternate a-b between the two cascodes; a substrate tie above the middle of xn8's 40 um gate |
| 4 | pMOS mirrors, cascodes xp5 and xp6, tails xpt and the four sense tails, xpc | one vdd well |
| 5 | sense pairs xa1, xa2, xb2, xb1 | each in its own well on its source, 6 um apart |
| 6, 7 | input pair xp1 (a) and xp2 (b), each unit half a device's fingers | cross-quad d-a-b-d over d-b-a-d in one vdd well, a tie between the units and at both ends |
| top | sense resistors xra and xrb | one straight segment for each bent segment of the schematic, interleaved segment by segment |

Nothing but the pair's own nets and vdd runs in the channel between the pair's two rows, and
no wire crosses a device. Each rhigh segment is 0.65 um longer than the schematic's bent
segment, which stands for its share of the bends, as in the filter op-amp.

Every device's total width, length and finger count is read from the table SIZES at the top
of the script, and the sense resistors' segment length and bends from SENSE_RESISTOR. Rows,
channels and trunks are placed from them, so a new length or finger count is one edit in
the table. The cell was first drawn for the first common-mode repair's sizes and then
redrawn for the second (doc/notes/lna-common-mode-loop.md) by four edits of the table (the
common-mode sinks at 12 um, wider sense tails, xpc, xnd, xns and xnf) and the two 120 fF
capacitors across the sense resistors, which sit beside the resistors with nothing under
them.

## Latch-up reach

The kit's rule LU.b asks that no part of an N+ active in the substrate lie more than 20 um from
a substrate tie. xn8's gate is 40 um long, so with ties only at its ends its middle lies 21.3 um
from both. The kit's DRC deck, as `signoff run signoff/lna_ota.toml` runs it, grows the ties by
20 um and flags only an N+ active that none of them touches. It passes the cell without a tie
above the gate: on the GDS that the planted patch below draws, `signoff run signoff/lna_ota.toml
--only drc,lvs` in a scratch folder gave DRC with no violation. The layout script measures, for
every device of a row, the part of its active farthest from the ties (for an nMOS, every
substrate tie of the rows drawn so far; for a pMOS, the ties beside it in its own well). Where
that part lies beyond 20 um it draws a 1 um by 1 um tie 1 um above the active over that part,
joined on Metal1 to the nearer tie at the device's end. Only xn8 takes one. The link and the tie
lie above the device, clear of its gate's contact bar, and cross no other device.

mairo/latchup.py measures every part of the drawn N+ active against the ties grown by a 20 um
disc (an inscribed 64-sided polygon, at most 0.025 um stricter than the disc), and
tests/test_latchup.py runs it on the three cells that make gds draws, and on the OTA's script
with the planted patch tests/faults/lna_ota_long_gate_untied.patch, which draws no such tie and
must fail. Bisecting the measure's reach to 0.01 um on the three GDS (a one-off run, on the
layout scripts as they stand with this section) puts their farthest N+ active at 19.88 to 19.89
um from a tie in lna_ota (the middle finger of a group of three common-mode sinks in row 3,
which the ties of row 2 reach), 16.37 to 16.38 um in filter_opamp and 11.05 um in comparator.
Without the tie above xn8 the OTA's farthest part lies 21.34 to 21.35 um away, at the middle of
the gate. With the tie, `signoff run signoff/lna_ota.toml --only drc,lvs,pex` gives DRC with no
violation, 38 devices and 10 ports matched, and 1,345 fF of wiring, the same to the fF as
without it. In the merged netlist vbnc, xn8's gate and drain, couples 28.31 fF to vss against
27.91 fF without the tie, and no other coupling moves by more than 0.012 fF (vdd to vss).

## Noise row

The row on the cell alone is the OTA's input-referred noise at 1 kHz in the input amplifier's
own capacitive feedback (20 units of Cin and one of Cf a side, the bottom-plate load, R1 of the
filter as load), with cm joined to cmg. benches/lna_ota_noise.sp closes the loop at DC through
inductors in place of the pseudo-resistors, so that their noise stays out of the figure, and
takes its operating point by plain Newton from node sets.

The limit is 52 nV/√Hz, about 13 % above the schematic's worst corner, so that it leaves room
for the wiring capacitance of the drawn cell while a pair that lost a quarter of its
transconductance or a sink that doubled its noise would exceed it. The second repair's
schematic without wire loads gives 43.73, 42.25 and 46.52 nV/√Hz at tt, ss and ff (`signoff sim
signoff/lna_ota.toml lna_ota_noise --schematic --corner tt,ss,ff -j 3`). For the first
drawing the limit had been fixed at 70 nV/√Hz before drawing, 13 % above that schematic's
62.2 nV/√Hz. The lower limit was set after the redrawn cell's extracted figures had been
seen in a scratch run, and it is only tighter.

## Sign-off of the cell

From `signoff run signoff/lna_ota.toml -j 3` on the redrawn cell, which ended SIGNOFF PASS.
The first drawing's figures are in the second column.

| Check or figure | Redrawn cell | First drawing |
|---|---|---|
| DRC | no violation | no violation |
| LVS | 36 devices and 10 ports match | 34 devices and 10 ports match |
| extracted wiring capacitance | 1,284 fF | 1,120 fF |
| area of the GDS | 46,876 um² | 32,619 um² |
| noise at 1 kHz, extracted (tt, ss, ff) | 43.30, 41.89, 46.00 nV/√Hz | 57.07, 54.56, 61.52 nV/√Hz |
| fault lna_ota_pair_finger_swapped | caught by LVS | caught by LVS |

The area is set by the sink rows. The common-mode sinks' 12 um gates make row 3 the longest.

On the first drawing the merged netlist's coupling capacitance, summed for each pair of nets, was least symmetric
at the fold nodes and the outputs: foldn to vss 60.1 fF against foldp to vss 26.1 fF, foldp to
nref 16.9 fF against foldn to nref 2.0 fF, and outn to vdd 8.0 fF against outp to vdd 2.3 fF.
The sums were taken by a one-off script, because mairo/couplings.py knows only the op-amp's
twin nets.

## Merged netlist

The channel's benches simulate build/reduced/lna_ota.spice, which `make reduced` writes from
Magic's extraction (doc/notes/merged-fingers.md). Magic's netlist holds 153 MOS devices (the
pair's 80 fingers and 4 dummies among them), the merged one 32, as many as the schematic, with
the 4 dummies dropped. Every rhigh segment and capacitor is kept. The counts are the same for
both drawings.

For the first drawing, in a scratch copy of signoff/lna_ota.toml with `extracted = "build/reduced/lna_ota.spice"` in a
[[cell]] key, `signoff run --only lvs,pex` passed (34 devices and 10 ports match, 1,120 fF), and
the noise row gave 57.0742, 54.5558 and 61.5177 nV/√Hz at tt, ss and ff, the figures of
Magic's netlist to every printed digit.

## Channel rows on the extracted cell

The tables below are from the first drawing, with the first repair's sizes. The redrawn cell's
figures in the channel come from the sign-off run that the README names.

With the layout key in signoff/mairo.toml every bench below simulated the merged netlist of
the OTA and of the filter op-amp, the other blocks as schematics. Without the key the OTA was
its schematic, with the op-amp still extracted. Each pair of columns comes from
`signoff sim signoff/mairo.toml lna_loop lna_swing lna_ac --corner tt,ss,ff -j 3`, the same
for channel, `cmrr --corner tt --samples 3 -j 3`, `startup --corner tt --at order=2` and
`adc_load --corner tt`, run before and after the key was added.

| Row | Without the key (tt, ss, ff) | With the key (tt, ss, ff) |
|---|---|---|
| pm_lna (deg) | 119.54, 124.10, 114.28 | 120.24, 125.09, 114.68 |
| pm_lna_cm (deg) | 69.20, 76.82, 55.87 | 78.98, 87.49, 64.22 |
| lna_loop_gain | 32.38, 34.78, 28.97 | 38.02, 40.61, 34.06 |
| cm_error_mv, printed by lna_loop (mV) | 0.33, 2.53, 3.13 | 0.33, 2.53, 3.14 |
| lna_full_scale (mVpp) | 229.3, 177.0, 277.8 | 232.5, 175.8, 270.9 |
| lna_cm_shift (mV) | 0.022, 0.059, 0.001 | 0.022, 0.060, 0.001 |
| highpass (Hz) | 0.00036, 0.00033, 0.176 | 0.00036, 0.00033, 0.177 |
| gain (dB) | 31.790, 31.805, 31.756 | 31.829, 31.840, 31.799 |
| cutoff_typical (kHz) | 7.598 at tt | 7.597 at tt |
| thd (dB) | -118.0, -115.0, -104.1 | -109.5, -111.8, -100.1 |
| noise (uVrms) | 4.530, 4.386, 4.799 | 4.498, 4.359, 4.761 |
| supply_current (uA) | 73.01, 71.52, 74.86 | 73.01, 71.52, 74.86 |
| cmrr, samples 1 to 3 at tt (dB) | 80.58, 87.45, 77.52 | 71.86, 73.01, 83.28 |
| startup, startup_analog_first, startup_supplies_together at tt, order 2 (us) | 427.014 | 427.018 |
| startup_lfp at tt, order 2 (us) | 427.014 | time step too small |
| adc_thd at tt (dB) | -85.89 | -85.81 |
| adc_settle at tt (mV) | 0.125 | 0.127 |

The highpass row comes from lna_ac, and cutoff_typical is judged at tt alone. The extracted
loop gain and common-mode margin came out higher than the schematic's. The schematic's
diffusion areas assume no shared diffusion (240 pm² at each side of a pair device, against
76 and 82 pm² as drawn). In a scratch copy of the schematic with every device's diffusion
areas and perimeters taken from the merged netlist, lna_loop gave a common-mode margin of
72.45, 79.33 and 60.42 degrees at tt, ss and ff and the schematic's loop gain (32.38, 34.78,
28.97), so the diffusion accounts for a quarter to a half of the margin's rise and none of the
loop gain's. Nor did writing the schematic's pair as 40 copies of one finger (m=40) move the
loop gain. The rest was not traced. The THD figures lie near the transient's own residue. The
CMRR samples are not the same draws with and without the key, because the two netlists hold
different devices, so they compare in distribution only. All six are above 70 dB.

## Start-up with both supplies together

The configuration runs startup_lfp with the logic supply first and startup_supplies_together
in the spike setting, so the LFP setting with both supplies together (lfp=1, order=2) is run
only when `--at order=2` overrides startup_lfp's order. With the key, that run stopped at
19.428 us with a time step too small at node iref. vdd was 1.556 V and vddd 0.566 V. The
same run in the spike setting passed, as did both runs without the key.
startup_supplies_together had stopped at 19.5 us at the same node in the CI run of
dd617b6, with Magic's unmerged netlists of the OTA and the comparator. The run was repeated
with every node saved (`save all`, the same deck otherwise):

- The fastest nodes at the last accepted step were the outputs y of the calibration block's
  level shifters xls2 to xls5, falling at 1.34 V/us through 1.08 V in their regenerative
  flip. No node of the OTA moved faster than 0.45 V/us (foldn, foldp).
- iref sat at 1.617 V, above vdd, in the runs with and without the key alike, because the
  bench's current source charges it while the bias diodes barely conduct. As in the other
  stops of this kind, the node named in the message is not the one that moves.
- Without the key the same flip comes at the same time, and the step falls to between 0.03
  and 1 ns through it (19.40 to 19.60 us). With the key the accepted step had grown to 84 ns
  when the flip began, and every retry down to 1.25e-18 s failed.
- With the step limited to 20 ns (tmax of the same deck) the run with the key passed the
  flip and reached 25 us.

So the stop is the step control meeting the level shifters' flip during the common ramp, and
the extracted OTA only changes the step history that leads to it. adc_load, which stopped at
55.7 us of its plain-load run in the CI run of dd617b6 (keys of the OTA and the comparator,
Magic's netlists unmerged), completed with the key.

## Start-up, CMRR and ADC load as configured

With the key, the start-up bench's four rows as the configuration runs them (12 runs,
`signoff sim signoff/mairo.toml startup --corner tt,ss,ff -j 3`) were all met, from 427.01 to
437.02 us, in 1,626 s of user CPU. adc_load at ss and ff (`--corner ss,ff -j 2`) gave a
sampled THD of -84.58 and -86.59 dB and a settling error of 0.150 and 0.098 mV.

CMRR over the ten samples that the row asks for (`cmrr --corner tt --samples 10`):

| | Samples 1 to 10 (dB) | Lowest | User CPU (s) |
|---|---|---|---|
| without the key | 80.58, 87.45, 77.52, 75.05, 70.36, 79.54, 81.48, 74.07, 91.31, 75.11 | 70.36 | 471.4 |
| with the key | 71.86, 73.01, 83.28, 78.59, 70.02, 68.63, 92.70, 74.17, 85.83, 77.63 | 68.63 | 485.4 |

With the key sample 6 misses the stretch row's 70 dB, which gates nothing. The OTA's devices
take other draws in the two netlists, so the samples compare in distribution only.

## Run time

The span of each run from its command file to its newest file, with three runs at a time on a
machine that other work loaded to between 9 and 12 on 8 cores. The spans therefore follow the
load as much as the netlist.

| Runs | Without the key (min) | With the key (min) |
|---|---|---|
| lna_loop tt, ss, ff | 0.04, 0.04, 0.04 | 0.05, 0.06, 0.03 |
| lna_ac tt, ss, ff | 0.01, 0.02, 0.02 | 0.03, 0.02, 0.02 |
| lna_swing tt, ss, ff | 0.49, 0.45, 0.47 | 0.59, 0.65, 0.54 |
| channel tt, ss, ff | 7.17, 7.34, 7.10 | 6.33, 6.28, 6.05 |
| cmrr samples 1 to 3 | 1.28, 1.58, 1.51 | 1.12, 1.11, 1.20 |
| startup order 2, spike and LFP | 4.25, 4.02 | 2.69, 0.31 (stopped) |
| adc_load tt | 10.93 | 6.29 |

To compare the netlists under one load, channel, adc_load and startup at tt were also run
with and without the key at the same time, each under /usr/bin/time (user CPU of signoff
and its ngspice runs):

| Bench at tt | Without the key (s) | With the key (s) |
|---|---|---|
| channel | 252.1 | 250.4 |
| adc_load | 344.6 | 356.9 |
| startup order 2, spike and LFP, one at a time | 270.4 | 155.2 (the LFP run stopped at 19.4 us) |

In the last pair the spike run alone took 2.48 minutes of wall time without the key and 2.45
with it. With its fingers merged the extracted OTA costs about as much time as its schematic. In the
CI run of dd617b6 Magic's unmerged netlists of the OTA and the comparator had slowed the
benches that hold them by 70 to 100 % (doc/notes/extracted-cells-ci-time.md).
