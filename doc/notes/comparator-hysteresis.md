# Comparator decisions alternated near the trip point

The first comparator gave alternating decisions for inputs within about 1 mV of the trip
point.

## Cause

A NOR set-reset latch loaded the two latch outputs directly, and the held decision unbalanced
the latch for the next strobe.

## Fix

Equal inverter buffers on both latch outputs feed a NAND set-reset latch, so both latch nodes
see the same load whatever is held. The comparator bench prints the width of the band where the
decisions dither (trip_spread_mv), 0 at tt, ss and ff on the schematic.
