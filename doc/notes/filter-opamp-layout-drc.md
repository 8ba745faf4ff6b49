# First DRC run of the filter op-amp layout

The first GDS from layout/filter_opamp.py passed LVS but failed the kit's DRC deck on two
rules (`signoff run signoff/filter_opamp.toml --only drc,lvs,pex`).

| Rule | Count | Where |
|---|---|---|
| M2.d, M3.d, M4.d (minimum metal area 0.144 um²) | 39, 51, 12 | inner pads of via stacks at the gate bars and the capacitor plates |
| LU.a (P+ active in an NWell at most 20 um from a tie) | 5 | cross-quad row 4 and the left end of the row-4 bias mirrors |

## Cause

A via_stack of the kit that spans more than one via level draws its inner metals as pads of
0.29 um by 0.20 um (0.058 um²), and nothing else lands on them. Row 4 of the cross-quad had no
well tie of its own, since its tail1 well was tied only at the ends of row 5, and the bias
mirrors in row 4 were tied only at their right end.

## Fix

Every inner pad of a via stack is grown to 0.4 um by 0.4 um, except the Metal5 pad under
TopMetal1, which the kit already draws at 0.62 um. Row 4 of the cross-quad got an ntap1 on
tail1 at each end and the bias mirrors one on vdd at their left end. The next run was clean.
