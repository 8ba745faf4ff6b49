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
2.11. Each block is now simulated on a half-octave ladder from 5 to 56 mVpp and at full scale
(100 mVpp), and its cubic term is fitted on the highest three consecutive steps that stand 20 dB
above the stand-in's floor and rise at 40 dB a decade within 3 dB. The bench prints the window
that it chose and its slope, and fails when no window of the ladder follows the cube. The steps
above the window and full scale are printed beside the cubic's extrapolation. Where the input
amplifier's third harmonic grows more slowly than the cube (ff), the model's THD at large inputs
is an upper bound.
