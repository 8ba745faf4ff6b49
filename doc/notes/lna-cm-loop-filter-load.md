# Input amplifier's common-mode loop with the filter as its load

In the channel as built the input amplifier's common-mode loop had 61.6, 68.0 and 48.7 degrees
of margin at tt, ss and ff, below the 50 degree row at ff. Its bench had given 83.9, 96.5 and
65.4 degrees.

## Cause

lna_loop loaded the OTA with a stand-in for the filter: 4 Mohm a side to a fixed node and 0.8 pF
on each output. The filter's real input has a higher common-mode impedance, mainly because C1
floats between the halves, so the common-mode loop gain at 1 kHz rose about threefold (162, 122 and 226
at tt, ss and ff, spike setting). Without the stand-in's capacitance the outputs carry only the
filter's input, the wiring and the feedback network, and the common-mode crossover moved from
about 2 MHz to 4.5 MHz, where the sense's lead no longer offsets the mirror and folding-node poles.

## Bench

lna_loop now holds the channel as built: the bias block for vcm and ib_lna, the filter with its
extracted op-amp, the code and lfp lines from their level shifters, channel_core's wire caps, each
filter output into the ADC's track gate and 2 pF, and 10 kohm electrodes. The code is the one the
search finds, run bit by bit in the control section on copies of cal's replica bank and reference
(codes 22, 3 and 57 at tt, ss and ff, as the trim bench finds). Both settings are measured with
the ADC tracking; in a run with both phases, holding gave the same margins within 0.01 deg.
At tt Newton failed at every solve from the channel's own start, and one operating point took
about 35 s of plain Newton then gmin stepping against about 9 s of gmin stepping alone
(noopiter; wall time of the whole run). With KLU
gmin stepping and source stepping failed, and the transient fallback left vcm at 1.29 V and the
filter's outputs near 0.99 V, so the deck keeps the sparse solver.

## Attempts

All figures are from `signoff sim signoff/mairo.toml lna_loop --corner tt,ss,ff` with the OTA
extracted unless the line says schematic, and the CMRR figures from `signoff sim
signoff/mairo.toml cmrr --corner tt --samples 10` (the listed miss is sample 1, 69.85 dB).

| Case | CM margin tt, ss, ff (deg) | Loop gain at 1 kHz, ff | CMRR, sample 1 and lowest (dB) |
|---|---|---|---|
| before, stand-in load (CI ffa8eb6) | 83.9, 96.5, 65.4 | 37.4 | 69.85, 69.85 |
| before, in the channel as built | 61.6, 68.0, 48.7 | 37.7 | |
| 1: sense resistance doubled, 60 fF lead capacitors | 87.0, 97.1, 70.4 | 38.2 | 69.55, 69.55 |
| 2: 0.8 pF on each output, added by hand to the previous extraction | 84.9, 98.2, 65.9 | 37.7 | 69.85, 69.85 |
| 2, first drawing | 84.9, 98.1, 65.9 | 25.2 | 63.09, 63.09 |
| 2, second drawing | 84.9, 98.1, 65.9 | 29.7 | 92.31, 66.31 |
| 2, third drawing, kept | 84.9, 98.1, 65.9 | 29.7 | 69.78, 69.78 |

Schematic runs at ff chose between the two attempts: against 44.9 degrees on the unchanged
schematic, the sense resistance 1.5, 2 and 2.5 times as long gave 57.3, 64.1 and 67.8 degrees,
and output capacitors of 0.4, 0.6 and 0.8 pF gave 56.0, 59.6 and 62.5 degrees. Doubling the lead
capacitors gave 30.3 degrees and removing them 18.6: above the zero the capacitor, not the
resistor, sets the sense gain and so the crossover.

Attempt 1 halved the common-mode loop gain at low frequency (74, 55 and 109 at 1 kHz). It
lowered sample 1 of the CMRR by 0.31 dB, on the same draws, and the full scale at ss from 172.8 to
167.3 mVpp, so it was left out.

Attempt 2 restores the load the loop was compensated for: two cap_cmim of 23 by 23 um, bottom
plates on vss, in the OTA. Added by hand to the previous extraction they left every CMRR sample
within 0.1 dB. The drawing took three tries, because the new output tracks share the top channel
with the pair's gates:

- First, vss, the gates, then the outputs: inp to outn and inn to outp 3.3 fF each, and inp to
  vss 18.6 fF against inn to vss 12.9 fF. The loop gain at ff fell to 25.2, below its row, and
  six of ten CMRR samples fell below 70 dB.
- Second, the gates, vss, then the outputs: the couplings to the outputs fell to 0.5 fF, but inn
  to vss was 23.6 fF against 13.2 fF for inp, and four samples fell below 70 dB.
- Third, the gates between two vss tracks, which each twin meets at the same spacing, mirrored:
  inp and inn differ by 0.8 fF in their sum over every other node, as on the previous drawing.

By hand: a difference between the summing nodes' capacitances turns the input's common mode into
an output difference of about the common mode times that difference over Cf, against a gain of
Cin over Cf, so 10 fF alone limits the rejection to about Cin over 10 fF, 60 dB. The first two
drawings' samples do not follow the previous draws (sample 1 gave 63.09 and 92.31 dB), so they
compare in distribution only. The third follows them within 0.7 dB at every sample below 81 dB
and within 4.8 dB above, and sample 1 gives 69.78 dB, 0.08 dB below the record.

## Loop gain at 1 kHz

The differential loop gain at 1 kHz falls from 42.5, 44.9 and 37.7 to 33.2, 35.3 and 29.7 at tt,
ss and ff, near the schematic's 32.9 and 29.3 at tt and ff. On the previous drawing the pair's
gate tracks ran beside the sense sources sa1 and sb1 (inp to sa1 3.6 fF, inn to sb1 4.3 fF, inn
to sa1 2.0 fF). The sense sources follow the outputs, so these couplings close a positive loop
inside the cell, which the bench's break at the output pins does not open, and they raised the
measured loop gain. Removing only those four capacitors from the previous extraction gives 30.7 at
ff. This is the rise of the extracted loop gain over the schematic's that the note on the OTA's
layout left untraced. The vss track now runs between the gates and everything above them.

## Figures of the kept repair

lna_loop, OTA extracted, spike setting unless named: common-mode margin 84.9, 98.1 and 65.9 deg,
crossover 1.7, 1.5 and 2.1 MHz; differential margin 117.8, 120.8 and 114.0 deg; common-mode error
0.32, 2.55 and 1.77 mV, unchanged. lna_swing: full scale 179.5 mVpp at ss (was 172.8), the
common-mode shift at 40 mVpp 0.066 mV. lna_ac: highpass 0.176 Hz at ff. The OTA's own sign-off
passes DRC and LVS, and the cell grows from 46,876 to 47,802 um². The figures of the release are
in the README, from its CI run.

## Start-up

In CI 76c6335 the start-up bench's band_us, the time from vdd at 90 % until the outputs alone stay
within their band, is 5.2 to 44.4 us (at most 32.3 us in CI ffa8eb6), the longest in the
spike setting with the logic supply first; settle_us, set by the end of calibration, is unchanged
at 427.01 to 437.02 us. A scratch copy of the start-up deck that also saved vcm, c2hold and the
input amplifier's outputs, run at tt in that case (`signoff sim signoff/mairo.toml startup
--corner tt`, not committed), shows the mechanism of the note on the filter's common-mode loops
and vcm: c2hold peaks at 1.79 V at 45 us, vcm at 1.688 V at 53 us, and the filter's differential
output last leaves its 20 mV band at 72 us (-20.3 mV), while the input amplifier's differential
output there is 3 uV.
