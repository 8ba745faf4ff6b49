# DC operating point of the extracted op-amp

With its feedback corrected, opamp_noise on the extracted op-amp still lost its dc operating
point at ss (and at tt before a node set was tried): gmin and source stepping failed, and the
transient fallback ended with the output common mode 0.53 V to 0.72 V below vcm, so the bench
printed its failing figure. A 3 ms transient of the same deck from a supply ramp settles within
100 us at the right point (output common mode within 3 mV of vcm).

## Cause

ngspice's transient fallback runs for 10 us by default, while the sense networks of the two
common-mode loops (8 Mohm and 3.6 Mohm of rhigh with their cap_cmim) take far longer to settle.
Whether Newton's iteration converges at all depends on small details of the netlist: removing
the shorted dummies, or giving them other junction areas, made it converge at one corner and
not at another, so the layout was left as drawn.

## Fix

The bench sets `optran 1 1 1 1u 2m 0`, which keeps the usual attempts and lengthens the
transient fallback to 2 ms. All three corners then reach the right point (89.5, 86.2 and 95.9
nV/rtHz at tt, ss, ff, extracted). Supply ramping inside the fallback (the last argument 1)
ended far from vcm and is not used. The bench still fails when the output common mode ends
more than 0.1 V from vcm.

## The channel and cmrr

With the extracted op-amp the channel bench failed at ss while its small-signal deck started
from the node sets of the held ramp: Newton's iteration failed, and the 10 us fallback ended
with the output common mode at 0.639 V. In cmrr (tt, mismatch sample 1) the fallback ended at
1.503 V against vcm at 1.65 V. A lengthened fallback (`optran`) was tried in both decks and
needed a different step in each. The channel and cmrr decks instead solve their operating
point directly with the DC aids described in the note on the channel's operating point, and
converge at tt, ss and ff and in ten cmrr samples with the extracted op-amp, with no transient
fallback. The op-amp's own noise bench keeps the lengthened fallback, because the same shunt
did not bring Newton's iteration to the op-amp alone at tt and ss.
