# Supply ramp stalled with both supplies rising together

With vdd and vddd ramped together over 20 us, the trim bench stopped at 18.8 us with
'timestep too small' at node iref, with vdd near 1.45 V and vddd near 0.53 V. The channel's
held-code ramp stopped the same way. The benches had brought vddd up first to avoid it.

## Cause

The level shifters resolve their cross-coupled latch through a pull-down driven from an
inverter on vddd. With vddd under the nMOS threshold neither pull-down conducted, both latch
nodes rose with vdd, and the latch resolved either way. In the failing run the cal_en and
strobe shifters settled high while the controller held them low in reset, so the reference,
replica and comparator sources were on during the ramp. One code shifter flipped just before
the stall.

## Fix

Each shifter has a keeper on the vdd side. A weak pMOS, gated by the latch node y, charges a
node w that turns on an nMOS pulling y low. The keeper holds the output low while the input is
low, whether or not vddd is present. The shifter's input discharges w through its own nMOS, so
the keeper gives way when the input goes high and draws no static current in either state. The
ports are unchanged.

The trim and start-up benches take a parameter `order` (0 logic supply first, 1 analog supply
first, 2 both together), and project rows run trim and start-up in each order at every corner.
