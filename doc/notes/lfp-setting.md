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
| C2, summing node to output, each side | 7.67 pF (71.5 um square), bottom plate on the output | at the summing-node plate, 0.5u/0.45u with 1u/0.4u | summing-node plate shorted to the output plate, 0.5u/0.45u with 1u/0.4u |

The extension of C1 has a gate at both plates because xp and xn are equally quiet. In the spike
setting both plates sit at vcm, so xp and xn see only the junctions of the off gates and the
bottom plates hang on vcm. The extension of C2 has its gate on the summing-node side, where the
signal is smallest. Its switched-out plate is shorted to the output instead of being held at
vcm, because a plate at vcm would load each output with 7.7 pF in the spike setting. Shorted,
the capacitor carries no charge and the output sees only its bottom plate (about 0.15 pF). No
plate is left floating in either setting, so none can drift to a rail.

The gate on-resistance at vdd/2 was taken from an operating point of one gate alone (schematic,
kit corners at the project's corner conditions):

| Gate | tt | ss, 3.0 V, 0 C | ff, 3.6 V, 70 C |
|---|---|---|---|
| 1u/0.45u with 2u/0.4u | 2.65 kohm | 3.54 kohm | 2.29 kohm |
| 0.5u/0.45u with 1u/0.4u | | 7.36 kohm | |

At ss the extra zero is at 1.46 MHz for a half of C1 (two gates in series with 15.45 pF) and at
2.8 MHz for C2 (7.36 kohm with 7.67 pF), well above 100 kHz. The extensions add about
30 800 um² of cap_cmim (0.031 mm²).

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
From that state it runs three decks in the LFP setting: .ac and .noise from 1 Hz (electrode
sources noiseless, shunt 1e14 ohm from benches/channel/held.inc), a 40 mVpp differential 100 Hz
tone from zero phase at a 5 us step, and a change to LFP and back to spike at rest, each setting
held for 1.5 ms. The filter op-amp is the extracted layout and every other cell is its schematic.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| code found | 22 | 3 | 57 | |
| lfp_cutoff_khz | 2.0181 | 1.8476 | 2.247 | 1.90 to 2.10 at tt |
| lfp_gain_db, 100 Hz | 31.778 | 31.796 | 31.745 | 31 to 33 |
| lfp_noise_uvrms, 1 Hz to 2 kHz | 4.880 | 4.717 | 6.302 | at most 8 |
| lfp_thd_db, 100 Hz | -113.15 | -115.15 | -85.16 | at most -60 |
| lfp_switch_us, worse direction | 0 | 0 | 0 | at most 1000 |
| largest common-mode departure after a change, mV | 1.27 | 3.01 | 2.99 | |

A setting change at rest moves the outputs by at most 3 mV of common mode and 0.07 mV
differentially, so they never leave the 20 mV differential and 50 mV common-mode band. The
charge on the switched plates is small, because every plate sits at vcm or at its own node
before it is switched.

The spike setting keeps its figures (`signoff sim signoff/mairo.toml channel --corner tt,ff`,
extracted op-amp): gain 31.792 dB and 31.757 dB, cutoff 7.5974 kHz at tt, THD -118.1 dB and
-104.15 dB, noise 3.967 and 4.152 uVrms, at tt and ff. The filter op-amp's loops, worst of codes
0 and 63 in both settings (`signoff sim signoff/mairo.toml filter_loop --corner tt,ss,ff`,
extracted op-amp), keep at least 70.97 degrees (differential), 64.59 degrees (stage-1 common
mode) and 86.96 degrees (output common mode), the lowest of each at ff.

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
