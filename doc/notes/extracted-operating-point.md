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

A lengthened fallback (`optran 1 1 1 1u 2m 0`) first reached the right point at all three corners,
but it left the row resting on a state that Newton had not confirmed, and the runs also took gmin
stepping at every corner. The bench now sets stage 1 and the outputs near their operating point
(o1p and o1n at 0.6 V, the outputs at vdd/2) with the 1e14 ohm shunt and a pivot threshold of 1e-18,
and turns gmin stepping, source stepping and the transient operating point off with
`optran 1 0 0 0 1 0`. Plain Newton then converges at tt, ss and ff to the same figures (89.5, 86.2
and 95.9 nV/rtHz, extracted), and a start that does not converge leaves no result, so the deck
prints a failing figure. The guess holds from about 0.55 to 0.65 V, so a new corner that misses it
fails loudly. opamp_rail uses the same check, with node sets that depend on its start and `optran`
repeated after every `reset`, because `reset` brings the stepping back.

## The channel and cmrr

With the extracted op-amp the channel bench failed at ss while its small-signal deck started
from the node sets of the held ramp: Newton's iteration failed, and the 10 us fallback ended
with the output common mode at 0.639 V. In cmrr (tt, mismatch sample 1) the fallback ended at
1.503 V against vcm at 1.65 V. A lengthened fallback (`optran`) was tried in both decks and
needed a different step in each. The channel and cmrr decks instead solve their operating
point directly with the DC aids described in the note on the channel's operating point, and
converge at tt, ss and ff and in ten cmrr samples with the extracted op-amp, with no transient
fallback. The shunt alone did not bring Newton's iteration to the op-amp alone at tt and ss, which
the node sets above cure.
