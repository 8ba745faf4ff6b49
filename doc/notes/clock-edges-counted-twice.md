# Controller counted each clock edge twice

The first trim run ended its search after 21 clock cycles instead of 42, with the code stuck
near 15.

## Cause

The adc_bridge in front of the controller had separate thresholds (0.4 V and 0.8 V). While the
clock crossed the band between them the bridge handed Icarus an X, and in Verilog both 0 to X
and X to 1 are positive edges, so every clock edge advanced the controller twice. A bench
whose time step jumped over the band did not show it.

## Fix

The bridges switch at one threshold, vddd/2 at 1.2 V (spice/cal_ctrl.spice). The trim bench
reads the trial times from the clock, so a miscounted sequence samples the wrong codes and
fails the rounding row.
