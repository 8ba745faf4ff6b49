# CMRR set by the input pair's mismatch

The cmrr bench at tt with 10 mismatch samples gave 65.1 to 93.0 dB on the first cut, two
samples below the 70 dB stretch row (`signoff sim signoff/mairo.toml cmrr --corner tt
--samples 10 -j 3`, schematic).

## Cause

The worst sample (seed 9) was rerun with the mismatch of one block at a time, from a copy of
the kit's model files in which a device with mm_ok=0 still draws its random numbers but scales
them to nothing, so every other device keeps the draw of the full sample. The copy reproduces
the full sample exactly (65.06 dB). This was a design run and is not kept as a bench.

| Mismatch kept in | CMRR, seed 9, first cut |
|---|---|
| every device | 65.06 dB |
| none | 172.5 dB |
| input amplifier OTA | 65.19 dB |
| its input pair (xp1, xp2) alone | 65.10 dB |
| its cascodes, output sources, sinks, each group alone | 106 to 126 dB |
| its common-mode sense alone | 167 dB |
| input amplifier capacitors and pseudo-resistors | 101 dB |

The input capacitor's common mode reaches the pair almost whole (the summing nodes follow it
with a gain of Cin/(Cin + Cf)), so the pair's own mismatch converts it. With the current design
the worst sample is seed 6 (66.7 dB), and the pair alone gives 67.1 dB there.

With the pair alone mismatched, seed 6 gives 67.1 dB at 600u/0.6u, 71.5 dB at 600u/1.2u,
73.3 dB at 400u/0.9u and 76.8 dB at 300u/1.2u. A wider pair at the same length converts more
(71.5 against 76.8 dB at 1.2u), so the threshold mismatch, which falls with area, is not the
main term. A longer pair at a higher inversion level helps, and the mechanism was not isolated
further.

## Fix

The pair is 400u/0.9u, the same area, with a loop gain of 29.2 against 29.4 at ff. With the
held-ramp node sets of the first channel bench this pair left the small-signal operating point
of the channel unsolved at tt (time step too small at node iref). Once the channel's operating
point was solved directly (see the note on it), the channel bench converged at tt, ss and ff,
and the cmrr bench gave 71.2 to 103.0 dB over ten samples at tt with the extracted op-amp
(`signoff sim signoff/mairo.toml cmrr --corner tt --samples 10`), every sample above 70 dB.
The project aims at 80 dB, and the worst sample is still below it.
