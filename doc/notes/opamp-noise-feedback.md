# Positive feedback in the op-amp noise bench

On the extracted op-amp, opamp_noise printed 138 nV/rtHz at tt with a closed-loop gain of
0.0026, and the operating point showed outp at 3 mV and outn at 3.28 V.

## Cause

The bench fed outp back to the net that it wired to the op-amp's inp pin. In this op-amp inp
reaches outp through two inversions (the pMOS pair and the nMOS driver), so that loop is
positive. On the perfectly symmetric schematic Newton's iteration found the balanced
solution, which is unstable, and .ac and .noise about it still gave a gain of 1, so the bench
read 90 nV/rtHz. The extracted cell is not exactly symmetric, the dc solution failed, and
ngspice's transient fallback settled in the latched state.

## Fix

The bench now joins the op-amp's inp pin to the summing node that outn feeds, as the filter
does. The figures on the schematic are unchanged (89.6, 86.3 and 96.0 nV/rtHz at tt, ss, ff).
