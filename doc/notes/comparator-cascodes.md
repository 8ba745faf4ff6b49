# Comparator cascodes out of saturation at ss

The preamplifier's cascode xmc1 sat 35 mV inside triode at the trip point at ss (3.0 V, 0 C,
rhigh at wcs), with a source-drain voltage of 0.141 V against a saturation voltage of 0.176 V,
though its comment said that it stayed saturated. The preamplifier gain and the kickback
isolation rows were still met, with less margin than the design intended.

## Cause

The cascodes have their gates at vss, so each source settles one source-gate voltage above
ground (about 1.5 V for the 2u/2u cascodes) and the drain sits at the load voltage. The
margin is therefore close to the cascode's threshold less the load voltage. At ss the rhigh
sheet is highest and the loads carried 1.36 V at balance, against 1.03 V at tt.

A longer cascode alone does not cure it. In an operating-point sweep of the comparator alone
with both inputs at 1.0 V, the margin at ss rose only from -35 mV (2u/2u) to 5 mV (2u/8u) and
27 mV (1u/8u), because the saturation voltage grows with the source voltage. A 1u/16u cascode
reached 55 mV at ss and left the input pair itself in triode at ff.

## Fix

The cascodes are 1u/4u, which lifts their sources to about 1.65 V, and the loads are 565 um
of rhigh (1.83 Mohm typical instead of 2 Mohm). The gain falls by the same 9 %, and stays
above the row's 10 at ff, where the sheet is lowest.

The comparator bench prints each cascode's margin (source-drain voltage less the model's
vdss) at the trip point when its parameter margins is 1. It balances the inputs by raising the
reference to the replica's 1.020 V and solves the operating point with the latch in reset.
Device names exist only in the schematic, so the run needs `--schematic` once the comparator
has its layout key:

    signoff sim signoff/mairo.toml comparator --corner tt,ss,ff --samples 0 --schematic --at margins=1 -j 3

| Corner | Margin xmc1, xmc2 | Preamplifier gain | Kickback |
|---|---|---|---|
| tt | 0.418 V | 20.5 | 0.003 mV |
| ss | 0.120 V | 28.6 | 0.15 mV |
| ff | 0.695 V | 12.8 | 0.003 mV |

The kickback at ss fell from 0.36 mV, since the high side's cascode leaves saturation later
when the preamplifier is driven by 20 mV.
