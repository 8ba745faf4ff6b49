# Operating point of the whole channel

ngspice found no DC operating point for the whole channel. Gmin and source stepping failed,
and the transient fallback landed on a state that is not a DC solution (vcm at 1.50 V, the
filter outputs near 0.76 V). The first fix, node sets from a ramp with the code held, still
needed the transient fallback at ss, and at 0 C crossings and one mismatch sample the held
ramp itself stalled. From those node sets at ss the fallback once ended with the outputs at
0.49 V.

## Cause

The summing nodes of the input amplifier are held at DC only by the pseudo-resistors (about
1e-17 S at ss and 0 C, estimated from the high-pass corner), which Newton's iteration cannot
settle from a cold start. The inner nodes of the pseudo-resistor chains and the legs of cal
that calibration switches off are held only by leakage, and source stepping stopped at node
iref.

## Fix

The small-signal decks of the channel and cmrr benches tie each summing node to the output
that its pseudo-resistor returns to with a 1e24 H inductor, which fixes it where the
pseudo-resistor holds it at DC and is open at every frequency analysed, and give every node
a shunt to ground (rshunt, first 1e16 ohm and now 1e14 ohm, see the cold crossings below). The
operating point is then found by Newton's iteration, and no transient fallback is accepted. A
higher shunt (1e17 ohm) did not converge at ss. The held ramp is no longer run.

With the aids alone the operating point still depended on small details: with the repaired
calibration blocks it failed at ss at code 3 and converged at code 2. The calibration
transient therefore writes the channel's state 5 us before the tone starts (ngspice's stop,
wrnodev and resume), and the small-signal deck takes the core's nodes from it as node sets.
The channel bench then converged at tt, ss and ff with the extracted op-amp (codes 22, 3 and 57).

The shunt pulls the inner nodes of the pseudo-resistor chains about 0.5 V below the output at
ss and 0 C, which raises the integrated input noise there. On the first-cut blocks (schematic)
the channel bench read 4.41 uVrms at tt and 4.28 at ss with the node sets, and 4.49 and 4.35
with the shunt, and 4.79 at ff either way. The channel bench checks that the operating
point's outputs lie within 20 mV differential and 50 mV common mode of their mean over the last
two periods of the tone transient, and fails otherwise.

## A second DC state at ss

When the channel's decks moved from strings in the bench into plain decks, the order of their
elements changed, and from the same state and node sets the small-signal deck at ss converged
straight to a second solution: the input amplifier's summing nodes and outputs near 0.17 V, the
filter's outputs at 0.64 V, and the comparator's latch node at 0 V. The bench refused it (the
transient fallback that followed and the operating-point check both fail it). Tying the summing
nodes to their transient values instead of to the outputs did not converge at all.

The small-signal decks now also pin each output of the input amplifier at DC to its value in the
transient's state, through a 1e24 H inductor from a source. With the pins the operating point at
ss converges by dynamic gmin stepping to the transient's state (outputs within 0.1 mV), and each
pin carries 2.4 pA. With two Cin units left out (the planted fault), the same deck at ss still
converged directly to a second state with vcm at 1.21 V, the input amplifier's outputs at 1.14 V
and the filter's outputs at 0.65 V, and forcing the filter's outputs or every node of the state in
a first operating point did not help. vcm is therefore pinned too, and the faulty circuit then
converges to the transient's state with 3 pA in each pin. The benches fail when a pin carries more than 1 nA, because the pinned state
would then not be the circuit's own solution.

The second solution is a DC solution of the channel with its DC aids, in which each summing node
is held at its output as settle holds it at power-up. The start-up benches, which ramp the supplies
in every order at every corner, never reached it, and no bench forces it yet.

## Cold crossings of the channel grid

With the pins of the input amplifier's outputs and vcm, make corners' channel grid met every
binding row at 55 of 61 corners. At six corners at 0 C (ss, wcs, 3.6 V and, at 3.0 V, tt/wcs,
sf/wcs, sf/bcs, fs/typ and fs/bcs) the small-signal deck's first Newton iteration ended with NaN
in every unknown, and gmin stepping, source stepping and the transient fallback all failed.
ngspice names node iref in that message only because it is the first non-source node of the deck.
Pinning iref at its transient value did not help, and the bias block has a single state with at
least 0.26 V of saturation margin at 3.0 V and 0 C, so iref was never the cause.

### Cause

The failure is numerical. The 1e16 ohm shunt leaves the nodes that only leakage holds (the inner
nodes of the pseudo-resistor chains and the legs of cal that calibration switches off) near
1e-16 S at 0 C, about three decades below the pivot threshold of ngspice's sparse solver, so the
factorisation breaks down at those corners.

### Fix

The shunt is 1e14 ohm. The small-signal deck then solves by plain Newton, with no gmin or source
stepping, at the three cold corners that were run (`signoff sim sweeps/corners.toml channel
--corner tt_wcs_3v0_0c,ss_wcs_3v6_0c,sf_bcs_3v0_0c`, op-amp extracted, other blocks schematic):

| Corner | Code | Operating point from the transient, dm / cm | Largest pin current | Noise, 300 Hz to 7.5 kHz |
|---|---|---|---|---|
| tt, wcs, 3.0 V, 0 C | 3 | 0.001 / 0.019 mV | 3.4 pA | 3.823 uVrms |
| ss, wcs, 3.6 V, 0 C | 3 | 0.000 / 0.007 mV | 4.3 pA | 3.867 uVrms |
| sf, bcs, 3.0 V, 0 C | 41 | 0.001 / 0.007 mV | 16.6 pA | 3.659 uVrms |

The shunt's own noise and its pull on the chains moved the integrated input noise by less than
0.1 %: 3.9668 uVrms at tt and 3.8744 at ss with 1e16 ohm (the sign-off records of the last CI
run), and 3.9669 and 3.8745 with 1e14 ohm (`signoff sim signoff/mairo.toml channel --corner
tt,ss`, same netlists).

The op-amp alone (bench opamp_noise) also failed Newton at tt and ss and took its state from the
transient fallback. It now runs with the same 1e14 ohm shunt and the sparse solver's absolute pivot
threshold lowered to 1e-18, and solves by Newton at tt, ss and ff with the same noise figures
(89.5, 86.2 and 95.9 nV/rtHz, extracted). With the shunt alone it still failed at ss, and a 1e13 ohm
shunt solved ss but failed tt.

The 1e14 ohm shunt is not neutral everywhere. At ff and 70 C each inner node of a pseudo-resistor
chain draws about 16 fA through it, which moves the chain off equilibrium, so the input
amplifier's noise from 1 Hz reads a little high and its high-pass corner low (0.168 Hz with the
shunt against 0.296 Hz with 1e16 ohm, schematic). The LFP note gives those figures.
