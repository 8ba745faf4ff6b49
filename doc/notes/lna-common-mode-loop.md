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

Both sides of each sense pair now act. The output-side currents, collected on dump, are
mirrored by xnd and xns and taken from cm, so the rest currents of the tails cancel and only
the fixed current of xpc reaches the diode xnf at balance. The common-mode sinks copy xnf, so
the loop transconductance is about four times the mirror ratio over the sense resistance, and
the static error is the current error at the folding nodes over that transconductance.

The sense runs at 2 uA a tail across half the resistance of the first attempt (45 um with 3
bends instead of 7), which keeps its linear range of about 1.2 V. xpc gives 2 uA, and the
common-mode sinks copy xnf 5:2 to carry 5 uA of the 10 uA that each side needs, with the fixed
sinks giving the rest. Keeping the fixed share at half keeps their ratio error, and with it the
spread of the error over the corners, small.

The common-mode sinks are 12 um long, as they were before the repair, because their flicker
noise scales with I/L². A 5:2 mirror keeps the gate load of cmg small against the
transconductance of xnf, and about 120 fF of cap_cmim across each sense resistor adds a zero
near the crossover, which holds the phase margin at ff above 60 degrees. Without the
capacitors, l=12u would leave too little margin at ff. The length of xpc (3.69 um) trims the
error to the middle of its spread over the corners, and moves it by about 90 mV for each um at
tt.

The first attempt ran the sense at 1 uA a tail across 1.17 Mohm with a 1:5 mirror at 4 um.
Its common-mode sinks, 4 um long at 5 uA, were the largest noise source of the amplifier, and
it was withdrawn because of the CMRR bench's operating point (see below).

## Figures

Before means the sizes of commit deb0aff, attempt 1 is `spice/lna_ota.spice` of commit 944b90a,
and after is this repair. All are from the schematic with its wire loads:

- `signoff sim signoff/mairo.toml lna_loop --corner tt,ss,ff -j 3 --out build/runs/loop`
- `signoff sim signoff/mairo.toml lna_swing --corner tt,ss,ff -j 3 --out build/runs/swing`
- `signoff sim signoff/mairo.toml lna_ac --corner tt,ss,ff -j 3 --out build/runs/ac`

| Figure | Before tt | ss | ff | Attempt 1 tt | ss | ff | After tt | ss | ff |
|---|---|---|---|---|---|---|---|---|---|
| output common mode against vcm (mV) | -2.92 | -45.92 | +39.87 | +0.33 | -2.53 | +3.13 | -0.34 | -2.54 | +1.73 |
| common-mode loop gain at 1 kHz | 7.48 | 5.76 | 10.45 | 59.5 | 45.7 | 83.7 | 56.5 | 43.6 | 78.9 |
| common-mode crossover (MHz) | 0.22 | 0.17 | 0.31 | 1.78 | 1.35 | 2.46 | 1.88 | 1.68 | 2.20 |
| common-mode phase margin (deg) | 80.2 | 87.2 | 69.9 | 70.1 | 77.9 | 56.3 | 81.2 | 94.9 | 61.8 |
| differential phase margin (deg) | 119.1 | 123.7 | 113.8 | 119.1 | 123.7 | 113.9 | 119.1 | 123.6 | 113.9 |
| differential loop gain at 1 kHz | 32.70 | 35.17 | 29.20 | 32.38 | 34.78 | 28.97 | 32.60 | 35.07 | 29.08 |
| THD crosses -60 dB (mVpp) | 255.5 | 223.7 | 275.2 | 229.3 | 177.0 | 277.8 | 233.9 | 176.5 | 278.4 |
| common-mode shift at 40 mVpp (mV) | 0.00 | 0.01 | 0.09 | | | | 0.03 | 0.07 | 0.01 |
| common-mode shift at 150 mVpp (mV) | 0.03 | 2.91 | 2.22 | 0.47 | 16.0 | 0.08 | 0.60 | 20.8 | 0.01 |
| gain at 1 kHz (dB) | 25.758 | 25.776 | 25.726 | | | | 25.757 | 25.775 | 25.725 |
| high-pass corner (Hz) | 0.00036 | 0.00033 | 0.168 | | | | 0.00036 | 0.00033 | 0.176 |

Row lna_cm_error holds the magnitude of the first line to 10 mV at every corner, and row
lna_cm_shift the shift at 40 mVpp to 20 mV. The attempt 1 columns of the swing and the last
two lines were not rerun, and its swing figures are those recorded when it was withdrawn.

The channel bench on the same schematic (`signoff sim signoff/mairo.toml channel --corner
tt,ss,ff -j 3 --out build/runs/channel`) gives the figures below. Before is the record of commit
5fb10a2, whose circuit is that of deb0aff, and attempt 1 is from its note. The common-mode sinks
now add 24.0 uV each to the output noise at tt in the bench's list of contributions, against
60.3 uV for each device of the input pair. The sense tails and xpc add 9 uA of supply current.

| Figure | Before tt | ss | ff | Attempt 1 tt | ss | ff | After tt | ss | ff |
|---|---|---|---|---|---|---|---|---|---|
| input-referred noise (uVrms) | 3.97 | 3.88 | 4.15 | 4.53 | 4.39 | 4.80 | 3.99 | 3.90 | 4.18 |
| gain at 1 kHz (dB) | 31.79 | 31.81 | 31.76 | | | | 31.79 | 31.81 | 31.76 |
| THD at 40 mVpp (dB) | -118.6 | -114.6 | -104.3 | | | | -118.1 | -115.4 | -104.1 |
| supply current (uA) | 68.9 | | | 73.0 | | | 78.1 | 76.6 | 80.0 |

The other benches that hold the amplifier met every row at tt, ss and ff on the same sizes,
each run as `signoff sim signoff/mairo.toml BENCH -j 3`, and before is the record of commit
5fb10a2. Their CPU minutes over the corners are the user time of each run, on a machine shared
with other runs.

| Bench | Figure | tt | ss | ff | Before tt | ss | ff | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| startup | settle_us | 427.02 | 427.02 | 427.02 | 427.02 | 427.02 | 427.01 | 31.4 (12 runs) |
| adc_load | sampled_thd_db | -85.85 | -84.60 | -86.83 | -85.94 | -84.55 | -86.83 | 19.9 |
| lfp | lfp_noise_uvrms | 4.93 | 4.76 | 6.34 | 4.88 | 4.72 | 6.30 | 8.1 |
| model | dr_db | 70.97 | 71.17 | 70.57 | 71.03 | 71.23 | 70.62 | 17.9 |

The repair does not win back the headroom at ss. Because the output-side currents count, an
output-side tail that runs out of headroom at the top of a large swing reads as a common-mode
rise. In the swing bench's deck at ss, 3.0 V, 0 C and 190 mVpp the output reaches 2.26 V and the
source of its sense pair 2.91 V, 0.09 V below the supply, which leaves that tail in triode. The
output common mode falls by 58 mV over the tone, so that the other output meets its nMOS cascode
at the bottom (0.435 V against 0.422 V on its folding node). Sense devices twice as wide (64u/1u)
moved the crossing only from 176.5 to 177.4 mVpp, which points at the tail's own saturation
voltage rather than the gate-source drop of the pair.

## CMRR operating point

The CMRR bench (benches/cmrr.py) used to solve three operating points from scratch (`op`, `ac`,
and `ac` again after `alterparam common=1` and `reset`), each by dynamic gmin stepping. With the
first attempt, two of its ten mismatch samples at tt took about 25 minutes each. The bench now
runs two ngspice passes in the same run folder, with the same header and so the same mismatch
sample. The first ties both outputs of the input amplifier and vcm through 1e24 H inductors to
a source at half the supply and writes its operating point with `wrnodev`. The second is free,
includes that state as node sets, and runs the same three analyses. In the runs below only the
tied solve went through gmin stepping, once a sample.

A first version of the first pass tied the amplifier's outputs to vcm itself. R1 then drew the
amplifier's output current into vcm, which its divider let rise to 1.71 V at tt, and one sample
of this repair was stopped after more than 6 minutes of gmin stepping. Tying vcm to half the
supply as well brought that sample to 50 s.

On the sizes before the repair the ten figures agree within 0.002 dB. CPU time is the user time
of the whole run over its ten samples.

| Sizes | Bench | CPU a sample (s) | Longest sample, wall (s) | cmrr_db at tt, samples 1 to 10 |
|---|---|---|---|---|
| before | before | 106 | 134 | 80.543, 87.890, 77.211, 75.308, 70.306, 79.867, 81.302, 74.254, 91.827, 75.396 |
| before | two passes | 45 | 73 | 80.543, 87.890, 77.210, 75.308, 70.306, 79.867, 81.300, 74.254, 91.827, 75.396 |
| after | two passes | 52 | 84 | 80.606, 87.923, 77.347, 75.250, 70.265, 79.670, 81.329, 74.198, 91.534, 75.187 |

The runs were `signoff sim signoff/mairo.toml cmrr --corner tt --samples 10 -j 2` for the
first line and the same with `-j 3` for the others. Wall times were taken from the run folders
and include the load of other runs on the machine. Samples 1 and 3 of the first attempt, which
had taken about 25 minutes each, took 50 and 52 CPU-s when the bench's script was run by hand on
those sizes with the same headers.
