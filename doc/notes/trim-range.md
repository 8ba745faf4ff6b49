# Trim range left no room for the reference tolerance

With the first bank (base 0.73 Mohm, LSB 12.5 kohm) the search ended at code 2 at ss and at
code 59 at ff with a 1 Mohm reference. A reference 3 % below nominal at ss, or 3 % above at ff,
put the target at or beyond the end of the code range.

## Cause

The bank was sized to span the sheet factor of rhigh alone, 0.68 (bcs, 70 C) to 1.33 (wcs,
0 C), with almost no margin at either end. The off-chip resistor's own tolerance was not in
the budget.

## Fix

The base is 0.705 Mohm and the LSB 13.5 kohm, so the bank spans 0.705 to 1.556 Mohm of
typical sheet. The half-LSB segment in cal is 6.75 kohm to match. The switches are unchanged.
The larger LSB raises the rounding error at ss to 0.9 % at most.

The filter banks follow the code through the replica, so only the code moves. The trim bench
(schematic, no mismatch, `signoff sim signoff/mairo.toml trim --corner tt,ss,ff`) finds:

| Reference | tt | ss | ff |
|---|---|---|---|
| 0.97 Mohm | code 20, 0.59 % | code 2, 0.41 % | code 54, 0.42 % |
| 1.00 Mohm | code 22, 0.25 % | code 3, 0.84 % | code 57, 0.16 % |
| 1.03 Mohm | code 24, 0.03 % | code 5, 0.24 % | code 60, 0.09 % |

This leaves two codes below the 0.97 Mohm case at ss and three above the 1.03 Mohm case at ff.
