# Trim range left no room for the reference tolerance

With the first bank (base 0.73 Mohm, LSB 12.5 kohm) the search ended at code 2 at ss and at
code 59 at ff with a 1 Mohm reference. A reference 3 % below nominal at ss, or 3 % above at ff,
would have needed a code below 0 or above 63.

## Cause

The bank was sized to span the sheet factor of rhigh alone, 0.68 (bcs, 70 C) to 1.33 (wcs,
0 C), with almost no margin at either end. The off-chip resistor's own tolerance was not in
the budget.

## Fix

The base is 0.705 Mohm and the LSB 13.5 kohm, so the bank spans 0.705 to 1.556 Mohm of
typical sheet. A reference of 0.97 to 1.03 Mohm then needs codes 2 to 59 over the corners,
which leaves about 3 % of range beyond the tolerance at each end. The half-LSB segment in cal
is 6.75 kohm to match. The larger LSB raises the rounding error at ss to 0.9 % at most.
The switches are unchanged (near 0.6 kohm at ss, 3.0 V, 0 C, under a tenth of the LSB).

The filter banks follow the code through the replica, so only the code moves. With a 1 Mohm
reference the code is now 22 at tt (error 0.25 %), where the first bank also gave 22.
