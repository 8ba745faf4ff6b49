# LFP setting

The static pin lfp (vddd level, high for LFP) moves the upper cutoff from 7.5 kHz to 2 kHz and
keeps the gain and the Butterworth shape. It is level-shifted once in channel_core (xlslfp) to
lfp and lfpb at vdd level, which drive the filter's switches. The resistor banks are the same in
both settings, so the code found by the calibration trims both, and no new calibration is needed
after a setting change.

## Switched capacitors

In the LFP setting C1 and C2 are both multiplied by 3.75. Every extension is a cap_cmim switched
by kit transmission gates (sg13_hv, nMOS gate on lfp, pMOS gate on lfpb).

| Extension | Value | Series gates | Held when out |
|---|---|---|---|
| C1, two halves turned opposite ways, between xp and xn | 2 x 15.45 pF (101.5 um square) | one at each plate, 1u/0.45u with 2u/0.4u | both plates to vcm, 0.5u/0.45u with 1u/0.4u |
| C2, summing node to output, each side | 7.67 pF (71.5 um square), bottom plate on the output | at the summing-node plate, 0.5u/0.45u with 1u/0.4u | summing-node plate to c2hold, 0.5u/0.45u with 1u/0.4u, and c2hold to vcm through 2 Mohm of rhigh |

The extension of C1 has a gate at both plates because xp and xn are equally quiet. In the spike
setting both plates sit at vcm, so xp and xn see only the junctions of the off gates and the
bottom plates hang on vcm. The extension of C2 has its gate on the summing-node side, where the
signal is smallest, and in the spike setting its summing-node plate is held at c2hold while its
bottom plate stays on the output. Both extensions share c2hold, which a 2 Mohm rhigh ties to vcm,
so that the outputs' common mode does not drive vcm, the reference of the op-amp's common-mode
loops (note on the filter op-amp's common-mode loops and vcm). The extension therefore loads each
output with 7.67 pF for the differential signal in the spike setting, and in exchange it already
carries the output's charge when it is switched in (see the next section). No plate is left
floating in either setting, so none can drift to a rail.

The cmim PCell stops at 8 pF, so each 15.45 pF half of the C1 extension (xc1xa, xc1xb) must be
split into smaller units when the extensions are drawn. The extensions add about 30 800 um² of
cap_cmim (0.031 mm²).

The gates' on-resistance was taken from a DC sweep of one gate alone with both ends at the same
voltage, from 0.8 to 2.6 V, at ss, 3.0 V, 0 C (schematic, the corner where the gates are
weakest). The resistance peaks near 2.0 V, where both devices are weak.

| Gate | at 1.5 V | largest, 0.8 to 2.6 V (at 2.0 V) |
|---|---|---|
| 1u/0.45u with 2u/0.4u | 3.54 kohm | 5.12 kohm |
| 0.5u/0.45u with 1u/0.4u | 7.36 kohm | 9.99 kohm |

At tt and 1.65 V the larger gate has 2.65 kohm. Two larger gates in series with a half of C1 give
the extra zero at 1.01 MHz at the largest resistance, and at 0.92 MHz with the cap_cmim at wcs
(1.1 times). The C2 extension's zero is at 2.08 MHz, and at 1.89 MHz with the cap_cmim at wcs.
Both stay well above 100 kHz over the whole range, although only xp and xn carry signal, and
little of it at 100 Hz, while the summing nodes stay at the op-amp's input common mode.

## Setting change under signal

At rest a setting change moves nothing, because every switched plate sits at vcm or at its own
node before it is switched. Under signal the plates carry charge. The C2 extension needs
7.67 pF times the difference between the output and the summing node, about 3 pC a side at the
peak of a 40 mVpp tone, as soon as it is switched in. The C1 extension sees only xp minus xn,
which at 100 Hz is a small part of the output, and the plates of both extensions move by only
a few millivolts of common mode when they are switched out.

The previous design shorted the switched-out C2 plate to the output, so the extension held no charge
in the spike setting. A change to LFP at an output peak then took the extension's charge from
the output at once, which stepped the differential output by about 7.67/(7.67 + 2.8) of its
value, and the LFP poles took about 0.4 ms to bring it back within 20 mV. Holding the plate at vcm
instead keeps the extension charged to the output's voltage against vcm, which differs from the
voltage that it needs against the summing node only by the few millivolts of common mode between
vcm and the summing node. Each direction of the change is measured by bench lfp (see Results)
against a run held in the target setting. The loop margins come from bench filter_loop (worst of
codes 0 and 63 in both settings) and the sampler's figures from bench adc_load. Every figure is
from the extracted op-amp with the other cells as schematics.

| Figure | Plate shorted to the output, tt | Plate held at vcm, tt |
|---|---|---|
| lfp_switch_us, spike to LFP | 427.67 us | 0 us |
| largest departure, spike to LFP | 555.27 mV | 0.92 mV |
| lfp_switch_us, LFP to spike | 0 us | 0 us |
| largest departure, LFP to spike | 1.08 mV | 1.18 mV |
| pm_dm_deg | 107.87 | 95.76 |
| pm_cm1_deg | 58.23 | 58.24 |
| pm_cm2_deg | 82.43 | 81.05 |
| sampled_thd_db | -78.90 dB | -85.93 dB |
| settle_error_mv | 0.302 mV | 0.125 mV |
| kick_mv | 231.7 mV | 179.2 mV |

The shorted design's loop margins at ss and ff are 121.53, 61.09 and 87.65 degrees and 94.96,
57.89 and 80.02 degrees (differential, stage-1 and output common mode). The lfp and filter_loop
figures were made by `signoff sim signoff/mairo.toml lfp --corner tt` and `signoff sim
signoff/mairo.toml filter_loop --corner tt,ss,ff`, the sampler's by `signoff sim
signoff/mairo.toml adc_load --corner tt`, each design from its own copy of the project. filter_loop
then drove vcm from an ideal source, which hid what the vcm hold did to the common-mode loops in
the channel (note on the filter op-amp's common-mode loops and vcm).

The plate is held at vcm, through c2hold and 2 Mohm. The change is then seamless in both directions at every corner. Both
designs meet every row measured here, but the shorted design drops about 0.4 ms of recording after
each change to LFP, which a closed-loop stimulator would see as an artifact of its own. The vcm hold
costs 9 to 15 degrees of differential phase margin (tt 12, ss 15, ff 9), which still leaves more
than 35 degrees above the limit, and moves the common-mode margins by at most 2 degrees. The extra
7.67 pF on each output in the spike setting also takes part of the sampler's charge at the start of
each track, so at tt the settling error at the end of the track falls from 0.302 to 0.125 mV and the
sampled THD improves by 7 dB. With the vcm hold adc_load gives -84.56 dB and 0.148 mV at ss and
-86.83 dB and 0.097 mV at ff (`signoff sim signoff/mairo.toml adc_load --corner ss,ff`).

The output stage's 14 uA a side was chosen for that settling error (see the note on the sampling
load), so with the vcm hold it could carry less. The design runs of the filter alone in that
note give a settling error that falls from 0.452 mV at 6 uA to 0.184 mV at 14 uA (interpolated).
Scaling that curve to the channel's 0.302 mV at 14 uA with the plate shorted, and assuming that
the vcm hold divides the error by the same 2.4 at every current, 0.302 mV would be kept at about
6 uA a side, and the channel's output noise of about 0.16 mV at about 11 uA a side. That would
save about 16 uA or 6 uA of supply current. This is an estimate and the current has not been
changed, because the extra load and a smaller gm2 both lower the differential phase margin, so
filter_loop and adc_load must be run at every corner before the output stage is resized.

## Why not longer banks

Making every bank 3.75 times longer would also scale the rhigh's own distributed capacitance,
about 95 aF for each um of a 0.5 um wide resistor. In the LFP setting this raises Q and leaves
the cutoff at 2.09 to 2.11 kHz with no trim error, against a limit of 1.90 to 2.10 kHz. The
bypassed extensions would also add about 1.5 pF at each internal node in the spike setting.
With switched capacitors the rhigh's capacitance is the same in both settings, and only its
ratio to C changes by 3.75.

## Results

`signoff sim signoff/mairo.toml lfp --corner CORNER` runs the bench `benches/lfp.py`. It runs the
channel bench's calibration transient, writes the calibrated state and holds the code found.
From that state it runs .ac and .noise from 1 Hz in the LFP setting (electrode sources
noiseless, shunt 1e14 ohm from benches/channel/held.inc) and four transients under a 40 mVpp
differential 100 Hz tone through 10 kohm a side, from zero phase at a 5 us step. The tone deck
(25 ms in LFP) gives the THD and serves as the run held in LFP, a run held in the spike setting
stops at 4.1 ms, and two runs change the setting at the first output peak of the setting that
they leave (near 2.53 ms in spike and 2.61 ms in LFP at tt) and stop 1.2 ms later. Each change is
judged against the held run of its target setting. The figure is the time after the change until
the two runs' differential outputs stay within 20 mV of each other to the end of the window, with
the last exit from the band interpolated between samples. A run that never settles gives the 1.2 ms window and fails
the row. Before its change each run must agree within 2 mV with the held run of the setting that
it leaves (it agrees exactly at tt, ss and ff), which shows that both held runs start from the same state.
The filter op-amp is the extracted layout and every other cell is its schematic.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| code found | 22 | 3 | 57 | |
| lfp_cutoff_khz | 2.0183 | 1.8477 | 2.2473 | 1.90 to 2.10 at tt |
| lfp_gain_db, 100 Hz | 31.779 | 31.796 | 31.745 | 31 to 33 |
| lfp_noise_uvrms, 1 Hz to 2 kHz | 4.880 | 4.717 | 6.302 | at most 8 |
| lfp_thd_db, 100 Hz | -113.52 | -115.37 | -85.16 | at most -60 |
| lfp_switch_us, spike to LFP | 0 | 0 | 0 | |
| lfp_switch_us, LFP to spike | 0 | 0 | 0 | |
| lfp_switch_us, worse direction | 0 | 0 | 0 | at most 1000 |
| largest departure, spike to LFP, mV | 0.92 | 1.19 | 0.76 | |
| largest departure, LFP to spike, mV | 1.18 | 1.39 | 1.06 | |
| change to LFP at, us | 2531.6 | 2531.6 | 2526.6 | |
| change to spike at, us | 2611.4 | 2621.4 | 2601.4 | |

The table was made by `signoff sim signoff/mairo.toml lfp --corner tt,ss,ff -j 1`. The bench
takes 149 s of CPU time at tt (`/usr/bin/time` around `signoff sim signoff/mairo.toml lfp
--corner tt`, at most 2 ngspice processes at a time), about as much as the earlier bench with its
change at rest (150 s), and took 482 s for the three corners. The calibration transient takes
about half of it.

The spike setting keeps its figures with the vcm hold (`signoff sim signoff/mairo.toml channel
--corner tt`, extracted op-amp): gain 31.793 dB, cutoff 7.5977 kHz, THD -118.58 dB, noise
3.967 uVrms and supply current 68.88 uA.

The filter op-amp's loops, worst of codes 0 and 63 in both settings (`signoff sim
signoff/mairo.toml filter_loop --corner tt,ss,ff`, extracted op-amp with its 14 uA output stage,
vcm hold), keep at least 85.68 degrees (differential, at ff), 57.92 degrees (stage-1 common mode,
at ff) and 79.26 degrees (output common mode, at ff).

| Loop | tt | ss | ff |
|---|---|---|---|
| pm_dm_deg | 95.76 | 106.84 | 85.68 |
| pm_cm1_deg | 58.24 | 61.09 | 57.92 |
| pm_cm2_deg | 81.05 | 85.68 | 79.26 |

## LFP noise at ff, 70 C

At ff, 70 C the input amplifier's pseudo-resistors conduct most, and their noise current into
Cf appears at the input as a 1/f² term that dominates below about 100 Hz. With the first
pseudo-resistors (0.5u/2u) and a transmission gate as settle switch, the lfp bench read
7.17 uVrms at ff against the 8 uVrms limit (the same bench on a copy of the project with
spice/lna.spice as before this change). The pseudo-resistors then carried 41 % of the input
amplifier's output noise power and the off settle switch 12 %, almost all of it (10 %) from the
shot noise of the pMOS's source junction on the summing node.

Each attempt was simulated as the input amplifier alone, loaded by the filter's R1, with a
.noise from 1 Hz added to benches/lna_ac.sp (noiseless source and R1, schematic, ff). The
figure is input-referred from 1 Hz to 1995 Hz. Each was run with the project's shunt of 1e14 ohm
on every node and again with 1e16 ohm.

| Input amplifier | Noise, shunt 1e14 | Corner, shunt 1e14 | Noise, shunt 1e16 | Corner, shunt 1e16 |
|---|---|---|---|---|
| first cut: 0.5u/2u pairs, transmission-gate settle switch | 6.95 uVrms | 0.475 Hz | 6.71 uVrms | 0.493 Hz |
| pairs 0.5u/4u | 6.57 uVrms | 0.0037 Hz | 5.95 uVrms | 0.212 Hz |
| nMOS settle switch alone | 6.57 uVrms | 0.474 Hz | 6.33 uVrms | 0.492 Hz |
| four 0.5u/2u pairs, nMOS settle switch | 6.54 uVrms | 0.147 Hz | 5.98 uVrms | 0.370 Hz |
| pairs 0.5u/3u, nMOS settle switch (kept) | 6.04 uVrms | 0.168 Hz | 5.76 uVrms | 0.296 Hz |

The kept input amplifier gives 6.30 uVrms in the lfp bench at ff, and lna_ac reads a corner of
0.168 Hz there (`signoff sim signoff/mairo.toml lna_ac --corner ff`, schematic). The nMOS alone
is enough as settle switch, because both its ends sit near vcm, where it has 9.5 kohm at ss,
3.0 V, 0 C (operating point of the device alone). The spike rows that the input amplifier sets
still hold (`signoff sim signoff/mairo.toml lna_swing --corner tt,ss,ff`, schematic input
amplifier): lna_full_scale 255.5, 223.7 and 275.2 mVpp and lna_cm_shift at most 0.088 mV at
tt, ss and ff. The channel's THD and noise are in the results above.

Note that the shunt of 1e14 ohm is not neutral at ff once the pseudo-resistor is weak. Each
inner node of the chain draws about 16 fA through it, which the end elements must carry, so
they leave equilibrium and make more than 4kT·g of noise while their incremental conductance
falls. With the 0.5u/4u pairs this took the corner from 0.212 to 0.0037 Hz. The bench figures
are therefore pessimistic for noise and optimistic for the corner; with the kept pairs the
corner without the shunt's effect is 0.296 Hz, still well under the 0.7 Hz row. The n-well
leakage of the real pseudo-resistors has the same effect to an extent that no deck models.
