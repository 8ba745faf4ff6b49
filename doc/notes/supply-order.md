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

## Start-up in the LFP setting

The start-up bench also takes a parameter `lfp` (0 by default). With lfp = 1 the lfp pin follows
the logic supply from the start, as a pin tied to vddd would, so the channel powers up in the LFP
setting. When the analog supply comes up first, the pin stays low until vddd rises, and the lfp
level shifter's keeper holds the spike setting until then.

The bench prints settle_us (from vdd at 90 % until the outputs are within their band and done is
high), band_us (until the outputs alone are within their band) and done_us (from the start of
the run). With the logic supply first:

| Corner | Setting | settle_us | band_us | done_us |
|---|---|---|---|---|
| tt | spike | 427.01 | 12.13 | 455.01 |
| ss | spike | 427.02 | 18.23 | 455.02 |
| ff | spike | 427.01 | 6.31 | 455.01 |
| tt | lfp | 427.01 | 9.69 | 455.01 |
| ss | lfp | 427.02 | 15.88 | 455.02 |
| ff | lfp | 427.02 | 5.25 | 455.02 |

The spike rows come from `signoff sim signoff/mairo.toml startup --corner tt,ss,ff --at order=0`
and the LFP rows from `signoff sim signoff/mairo.toml startup --corner tt,ss,ff --at lfp=1`. In
both settings settle_us is set by the end of calibration, because the outputs reach their band
within 20 us of vdd reaching 90 % while done rises 455 us after the start. The second command
also runs the other orders in the LFP setting: settle_us is 437.01 to 437.02 us with the analog
supply first and 427.01 to 427.02 us with both supplies together, at tt, ss and ff.
The spike rows' band_us predate the C2 extensions' hold at c2hold; with it they are 16.5 to
32.3 us (doc/notes/filter-cm-loops-vcm.md).
