# Comparator offset thinned the trim margin

In 100 mismatch samples of the trim bench at tt the worst error was 2.05 % (two codes low),
and 36 samples missed the nearest code.

## Cause

The preamplifier's gain was about 5. Its 0.7 Mohm loads held only 0.35 V and its 8u/2u pair
ran in moderate inversion (gm/id near 14 /V). The latch's pMOS inputs sat near 0.35 V with
about 3 V of gate drive, where their offset is large, and a gain of 5 did not divide it down.

## Fix

The gain of a resistor-loaded pair is gm/id times the voltage across its load. The pair is
now 32u/2u in weak inversion (gm/id near 22 /V at tt) and the loads are 2 Mohm, which gives
1 V across each at tt. The latch has nMOS inputs, biased by the preamplifier outputs near the
nMOS threshold (0.68 V at ff to 1.33 V at ss), so its offset is mostly threshold mismatch and
is divided by the preamplifier's gain.

| Corner | Preamplifier gain | Kickback |
|---|---|---|
| tt | 22.5 | 0.004 mV |
| ss | 31.3 | 0.36 mV |
| ff | 14.0 | 0.003 mV |

In 30 mismatch samples at tt the trip point has a mean of -0.16 mV and a standard deviation of
0.88 mV, so the offset stays within -2.80 to 2.49 mV at three standard deviations (row
comparator_offset). Every sample decided cleanly (trip_spread_mv 0, no decision errors). The
trim bench then gives, with mismatch:

| Corner | Samples | Worst error | Off the nearest code |
|---|---|---|---|
| tt | 100 | 0.96 % | 20 |
| ss | 30 | 0.90 % | 1 |
| ff | 30 | 0.64 % | 3 |

Every sample off the nearest code is off by one.

The gain falls at ff because the sheet is lowest there, and the load voltage with it. It cannot
be raised at tt much further, because at ss the loads carry 1.33 times the typical voltage and
the grounded-gate cascodes need their drains below about 1.4 V. The cascodes are 2u/2u to hold
their sources near 1.5 V.

With 20 mV at its inputs the preamplifier is driven hard, the cascode on the high side leaves
saturation, and the latch's kick of about 250 mV on that output reached the input as 3.4 mV at
ss in a first version. A 200 fF cap_cmim on each output brings it to 0.36 mV.

The comparator bench sinks the bias through an nMOS mirror, as cal does. With an ideal current
source into the pMOS diode, one of the first 16 mismatch samples stopped at a strobe edge with
'timestep too small' at ibias, and 2 of 30 did with 100 fF added on that node. The same three
samples ran through with the mirror and without the added capacitor.

The loads and cascodes above were changed later to give the cascodes 0.1 V of saturation
margin at ss: loads of 1.83 Mohm and cascodes of 1u/4u (note on the comparator's cascodes).
The gains in the table above are those of the earlier sizes.
