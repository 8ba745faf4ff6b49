# Supply ramp stalled with calibration off

The channel bench and the start-up bench stopped a few microseconds into the supply ramp with
"timestep too small" at the reference node whenever cal_en was low during the ramp. Once the
channel ran, two of ten mismatch samples of the CMRR bench stopped the same way.

## Cause

The first cut of cal switched its whole current mirror off with cal_en, including the diode
leg that takes the bias block's 1 uA, and pulled its ibias pin to vss so that the bias sink
drew its current out of vss. The sink was starved, with its cascode pulled below ground, and
the mirror's switched nodes floated while the level shifters had no defined input early in the
ramp. The run passed with cal_en forced high during the ramp.

## Fix

The pull-down is removed and the reference leg of the mirror stays biased after calibration.
Only the replica, reference and comparator legs are switched. The channel draws 1 uA more after
calibration than the 0.5 uA budgeted for cal. The mismatch samples of the CMRR bench then run
through. With both supplies ramping together the channel still stalled at tt, because the
level shifters had no defined output while vddd was low. That is mended separately (see the
note on supply order), and the channel starts in every supply order.
