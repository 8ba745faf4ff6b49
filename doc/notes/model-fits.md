# Fits of the model

## Input amplifier's loop gain

The first fit took the input amplifier as (Cin/Cf)·T/(1+T) with T = ωT/s and solved 1/H for the
gain, the unity frequency and the high-pass corner. At tt it fitted the transfer within 0.2 dB but
gave a loop gain of 937 at 1 kHz, where the loop bench reads 33, and a gain of 19.42 for Cin/Cf.
Taking that gain as Cin/Cf, the charge on the summing nodes gave a noise gain of 0.035.

### Cause

The OTA drives the filter's R1 of 4 Mohm, so its gain, and the loop gain, is flat up to a pole near
50 kHz instead of falling from low frequency. The transfer alone cannot tell Cin/Cf from T0, so the
fit put the loss of T/(1+T) into the gain and found an unphysical unity frequency.

### Fix

The loop gain is T0/(1 + s/ωp), and the fit reads the summing nodes too. The current into them,
Cin·(v_in - v_sum) = (Cf + G/s)·(v_sum - v_out) + Cp·v_sum, gives Cf/Cin, Cp/Cin and the
pseudo-resistors' conductance by least squares from 100 Hz to 30 kHz. The OTA's gain is then
-v_out/v_sum and T = β·a. At tt the fit gives Cin/Cf of 19.98, T0 of 35.4 with its pole at 54 kHz,
and a noise gain of 1.20 (model bench, schematic with the extracted op-amp).

## Window of the distortion transients

The input amplifier's tone starts at 250 us, after settle opens, and the first runs took the last
two periods of a 2.25 ms run, so the window began at the tone's first sample. The linear stand-in
then read -92 dB at every amplitude, the start-up of its own RC in the window. The run now ends at
2.5 ms, and the stand-in reads -220 to -230 dB.

## Cubic terms

With 25, 50 and 100 mVpp the input amplifier's third harmonic at ff rose 27 and 16 dB a decade
(-106.3, -97.9 and -93.3 dB), and the fit failed its slope check. A ladder from 5 to 80 mVpp at ff
gave -133.0, -120.8, -109.6, -100.2 and -94.5 dB: the cube holds up to about 20 mVpp, and above it
the pseudo-resistors' third harmonic grows more slowly. At tt the same amplifier read -152.6 dB at
5 mVpp against the cube's -155 dB, and the filter at ff read -147.6 dB at 10 mVpp against -151 dB,
so both blocks have a floor of their own near -150 dB, which the RC stand-in (below -200 dB) does
not show.

A fixed set of 10, 14 and 20 mVpp for the input amplifier then passed at tt (slope 2.02) but left
ff at 1.855 against the bound of 1.85, and the filter, fitted at 20, 28 and 40 mVpp, read 2.06 and
2.11. Each block is therefore simulated on a half-octave ladder up to full scale (100 mVpp), and
its cubic term is fitted on the highest three consecutive steps that stand 20 dB above the
stand-in's floor, rise at 40 dB a decade within 3 dB and lie within 1 dB of the fitted cube. The
bench prints the window that it chose, its slope, and the term's HD3 beside the measured HD3 at
every step. Where the input amplifier's third harmonic grows more slowly than the cube (ff), the
model's THD at large inputs is an upper bound.

## Bound on a ladder off the cube

With the repaired output stage the filter is so linear that its ladder at ff followed the cube
nowhere. At 40 mVpp its third harmonic is near -128 dB. Above that a fifth-order term of the
filter itself steepens the ladder, and below it the transient's own residue, which depends on the
time step and lies between about -128 and -155 dB, flattens it. The solver is not the cause: the
sparse solver's ladder at ff failed as well (43.1 dB a decade from 28 to 56 mVpp, in the note on
the op-amp's layout symmetry), and at tt the
two solvers agree within 0.3 dB from 40 mVpp up (-124.77 and -124.70 dB at 40 mVpp, -107.55 and
-107.53 dB at 100 mVpp) while their residue steps below 28 mVpp differ by up to 16 dB. The bench
then stopped, and with it the noise, gain and dynamic-range figures, which do not depend on the
distortion at all.

Where no three steps of a block follow the cube, the block's term is now an upper bound: the
largest HD3/A² over every step of its ladder that stands 20 dB above the stand-in's floor, full
scale included, so that the term is at least the measured HD3 at each of those steps. The lowest
step is never taken as a floor, because the input amplifier at ff follows the cube there. The term
is flagged with `bound` in model.json, and make sweeps prints every THD that rests on it with ≤
and labels its curves "(bound)". A window that strays more than 1 dB off the cube is not a fit,
because on KLU at tt three residue steps (-146.0, -155.0 and -135.0 dB at 10, 14 and 20 mVpp) gave
a free slope of 37.3 dB a decade and would otherwise have been taken for the filter's cube.

The filter's ladder starts at 28 mVpp. Its lower steps read the residue, not the filter: at tt on
KLU 5 to 20 mVpp gave -127.6, -130.2, -146.0, -155.0 and -135.0 dB, where the cube through 28 to
56 mVpp (sparse solver) gives -161 to -137 dB. Left in, they would have set the bound at tt 33 dB
above the filter's measured HD3 at 40 mVpp on KLU, and 21 dB above it on the sparse solver. The input amplifier keeps the whole ladder from
5 mVpp.

The bench prints its small-signal figures (noise, gain, cutoff and dynamic range) before any
distortion run is read, and only a garbled record or a failed simulation stops it.

The bench at the three corners (`MODEL_JOBS=1 signoff sim signoff/mairo.toml model --corner
tt,ss,ff -j 3`) gives these figures. A term marked bound is the largest HD3/A² over the block's
ladder.

| Corner | dr_db | noise_error_db | gain_db | Input amplifier's term | Filter's term |
|---|---|---|---|---|---|
| tt | 71.03 | 0.011 | 31.8039 | fitted at 40 to 100 mVpp, slope 2.128 | bound over 28 to 100 mVpp |
| ss | 71.23 | 0.007 | 31.8175 | fitted at 28 to 56 mVpp, slope 2.068 | bound over 28 to 100 mVpp |
| ff | 70.62 | 0.003 | 31.7701 | fitted at 10 to 20 mVpp, slope 1.899 | fitted at 40 to 100 mVpp, slope 2.139 |

At 40 mVpp the filter's bound is 1.6 dB above its measured HD3 at tt (-123.07 against -124.70 dB)
and 3.4 dB at ss (-124.60 against -128.02 dB).

With two of the twenty Cin units left out of each half of the input amplifier (the planted fault
of row model_gain), the same command in a patched copy gives gain_db of 30.9086, 30.9212 and
30.8768 dB at tt, ss and ff, below the row's 31 dB at every corner, while dr_db (70.43, 70.62 and
70.04 dB) and noise_error_db (at most 0.010 dB) still meet theirs.

## Simulation time

The filter's tone transients hold the extracted op-amp, whose coupling capacitors make each
factorisation of ngspice's sparse solver slow. They now run on KLU, like the other transients
that hold the cell. The .noise decks keep the sparse solver, on the channel's grid of 721 points
from 300 Hz to 7.5 kHz.

| Model bench at tt | User CPU time | Wall time |
|---|---|---|
| Sparse solver, filter ladder from 5 mVpp | 5123 s (85.4 min) | 29 min 50 s |
| KLU, filter ladder from 5 mVpp | 460 s (7.7 min) | 3 min 36 s |
| KLU, filter ladder from 28 mVpp | 299 s (5.0 min) | 2 min 42 s |

Each figure is from `MODEL_JOBS=3 /usr/bin/time -v signoff sim signoff/mairo.toml model --corner
tt`, the first on the sparse solver, while other simulations shared the machine. Of the
last run, the calibration transient takes about 60 s, the .noise and .ac decks of the channel and
the filter about 20 s and 47 s, the nine tones of the input amplifier about 55 s, and each of the
four filter tones about 28 s. The three corners in one command (`MODEL_JOBS=1 ... --corner
tt,ss,ff -j 3`) took 925 s of CPU time and 5 min 36 s of wall time.
