# Operating point of the whole channel

ngspice found no DC operating point for the whole channel. Gmin and source stepping failed,
and the transient fallback landed on a state that is not a DC solution (vcm at 1.50 V, the
filter outputs near 0.76 V).

## Cause

The summing nodes of the input amplifier are held at DC only by the pseudo-resistors (about
1e-17 S at ss and 0 C, estimated from the high-pass corner), which Newton's iteration cannot
settle from a cold start. Each block on its own converged with its own bench.

## Fix

Nothing in the circuit was changed for it. The channel bench starts from a supply ramp with
uic, as the chip does. The .ac and .noise runs first ramp the channel with the found code
held and settle closed, write the state with wrnodev, and take it as node sets. At ss that
still needs ngspice's transient continuation, so the bench accepts it there and checks that
the output common mode is within 0.2 V of vdd/2 before it uses the result.
