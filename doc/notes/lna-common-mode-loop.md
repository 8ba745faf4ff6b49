# Input amplifier common-mode loop gain

The input amplifier's output common mode sat 46 mV below vcm at ss and 40 mV above it at ff.
Its common-mode loop gain was about 6 at 1 kHz and flat down to DC, so it removed only a sixth
of the static error that the current mirrors leave over the corners.

## Cause

The filter's R1 (4 Mohm a side to its virtual ground) is the only DC load on each output, so it
sets the common-mode loop gain together with the sense transconductance and the mirror into
the sinks. Each sense pair has a tail on each side and rhigh between its sources, and stays
linear while the current in the resistor is below the tail. Its transconductance is about
1/R, so a linear range of It·R about 1.2 V leaves a sense gain of about 0.2 uS at 0.25 uA a
tail. Only the vcm-side currents reached the 1:5 mirror into the sinks, and the output-side
currents were dumped. The loop gain was therefore the common-mode sink current over the linear
range times the load conductance (2.5 uA over 1.2 V times 0.25 uS, about 8), whatever the
mirror ratio.

## Fix

The sense runs at 1 uA a tail across 1.17 Mohm, which keeps the linear range and raises the
sense gain fourfold. The output-side currents, collected on dump, are mirrored by xnd and xns
and taken from cm, so both sides of each pair act and the rest currents of the tails cancel.
What reaches the diode xnf at balance is a fixed 1 uA from xpc, and the common-mode sinks copy
it 1:5, so the loop gain no longer depends on the tails' current. The common-mode sinks carry
5 uA of the 10 uA that each side needs and the fixed sinks the rest. The mirror from xnf into
the sinks is 4 um long (12 um before) to keep its pole above the new crossover, which costs
some flicker noise in those sinks.

The new sense has one weakness. Because the output-side currents now count, an output-side
tail that runs out of headroom at the top of a large swing reads as a common-mode rise. At ss,
3.0 V and 0 C this sets in near 150 mVpp, so the input level at which THD crosses -60 dB fell
there from 224 to 177 mVpp. Wider, shorter sense devices (32u/1u, 4 fingers) keep their
gate-source drop low and recovered part of it.

## Figures

The first three columns are from the sizes before the fix (spice/lna_ota.spice of commit
84d2607). All figures are from the schematic with its wire loads, `signoff sim
signoff/mairo.toml lna_loop --corner tt,ss,ff -j 3` and `signoff sim signoff/mairo.toml
lna_swing --corner tt,ss,ff -j 3`. The channel bench on the same schematic (`signoff sim
signoff/mairo.toml channel --corner tt,ss,ff -j 3`) gives a noise of 4.53, 4.39 and 4.80 uVrms
at tt, ss and ff and 73.0 uA of supply current at tt, against 3.97, 3.88 and 4.15 uVrms and
68.9 uA in the records of commit 3c13114. The common-mode sinks, now 4 um long at twice the
current, are the expected source of the added noise, but no breakdown by source was run. The
sense tails and xpc add 4 uA of supply current.

| Figure | tt before | ss before | ff before | tt | ss | ff |
|---|---|---|---|---|---|---|
| output common mode against vcm (mV) | -2.92 | -45.92 | +39.87 | +0.33 | -2.53 | +3.13 |
| common-mode loop gain at 1 kHz | 7.48 | 5.76 | 10.45 | 59.5 | 45.7 | 83.7 |
| common-mode phase margin (deg) | 80.2 | 87.2 | 69.9 | 70.5 | 78.2 | 57.0 |
| differential phase margin (deg) | 119.1 | 123.7 | 113.8 | 119.1 | 123.7 | 113.9 |
| differential loop gain at 1 kHz | 32.70 | 35.17 | 29.20 | 32.38 | 34.78 | 28.97 |
| THD crosses -60 dB (mVpp) | 255.5 | 223.7 | 275.2 | 229.3 | 177.0 | 277.8 |
| common-mode shift at 150 mVpp (mV) | 0.03 | 2.91 | 2.22 | 0.47 | 16.0 | 0.08 |

Row lna_cm_error holds the magnitude of the first line to 10 mV at every corner. On the sizes
before the fix the same command reports it missed, 45.92 mV at ss and 39.87 mV at ff.

## Withdrawn

The repair above is not in this release. With it, two of the ten CMRR mismatch samples at tt
(samples 1 and 3) took about 25 minutes each for their small-signal operating point, against
2 to 4 minutes for the others and for every sample on the previous sizes, and the clean-clone
CI run passed 30 minutes. With the previous sizes and the same comparator, the same two
samples at tt took 149 s together (`signoff sim signoff/mairo.toml cmrr --corner tt --samples 2
-j 2`). The higher common-mode loop gain, with both sides of each sense pair acting through a
mirror, leaves the held channel's Newton iteration in a long gmin stepping at those samples.
This is the first of the three attempts that row lna_cm_error allows. A second attempt must
keep the CMRR deck's operating point quick under mismatch, for example with node sets on the
sense nodes, before it lands.
