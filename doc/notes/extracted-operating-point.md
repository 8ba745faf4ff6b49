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

With the extracted op-amp the channel bench failed at ss: its small-signal deck starts from
the node sets of the held transient, Newton's iteration still failed, and the 10 us fallback
ended with the output common mode at 0.639 V (the check wants 1.5 V within 0.2 V). On the
schematic the same fallback had happened to land near the right point. In cmrr (tt, mismatch
sample 1) the 10 us fallback ended at 1.503 V against vcm at 1.65 V, inside the bench's check
but not settled.

The fallback is now lengthened to 2 ms in both decks. Its step had to differ, because each
deck stopped with "timestep too small" at the other's step (seen on copies of the two decks and
in a cmrr run):

| Deck | Case | Step 1 us | Step 5 us | Step 10 us |
|---|---|---|---|---|
| channel small signal | ss | timestep too small | not run | 1.502 V, right |
| cmrr rejection | tt, sample 1 | 1.648 V, right | timestep too small | timestep too small |

So channel uses `optran 1 1 1 10u 2m 0` and cmrr `optran 1 1 1 1u 2m 0`. Both remain fragile,
and the lasting fix is a dc operating point that Newton's iteration finds, which is open.
