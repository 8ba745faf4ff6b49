# Comparator layout

The comparator is drawn by layout/comparator.py (`make gds` writes build/gds/comparator.gds,
`make png` the picture in doc/comparator_layout.png) from the kit's PCells, in the manner of
the filter op-amp. Four device rows are separated by routing channels:

| Row | Devices |
|---|---|
| 1, nMOS | strongarm latch mirrored about the axis (xmlt split in two fingers at the centre), enable and strobe inverters on the left, set-reset latch and output driver on the right |
| 2, pMOS | latch loads, resets and buffers mirrored about the axis, inverters on the left, set-reset latch on the right |
| 3, pMOS | lower half of the preamplifier's cross-quad (a b), the cascodes on either side, the bias mirror and tail switch on the left |
| 4, pMOS | upper half of the cross-quad (b a), dummies over the cascodes |

Each input device (32u/2u) is two 16u units of two fingers, placed as a cross-quad with a
dummy at each end of both rows, so xmp1 and xmp2 share a centroid. The two loads are twelve
straight 47.085 um segments each, interleaved segment by segment, and the 200 fF capacitors
are mirrored on either side of them with nothing under them. Every pMOS shares one well on
vdd. The preamplifier outputs pa and pb are labelled in the top cell beside the ports, so the
benches can probe them in the extracted netlist.

## Routing

Sources and drains leave each row downwards on Metal2, gates upwards on Metal4, and each
channel carries one Metal3 track for every net that its two rows need. Nets that reach more
than one channel climb on Metal2 trunks outside the rows, a twin's trunk mirrored about the
axis. The preamplifier's nets (inp, inn, tail, da, db, pa, pb, ibias, nt) each run between two
vss tracks and sit at the side of their channel that their own stubs come from, so no logic
stub crosses them and no logic wire runs over the pair.

The first routing put the tracks of a channel in alphabetical order. strobeb then ran beside
tail (2.6 fF), and the extracted comparator kicked its inputs by 12 to 13 mV against the
kickback row's 1 mV. With the nets parted by a vss track the kick was still 2 mV, carried by
about 1 fF from the latch nodes o1, o2, ob1 and ob2 to tail where the tail's drain stubs
crossed their tracks. The extracted bench rerun by hand at tt with groups of coupling
capacitors deleted from its netlist named the path: 0.50 mV without tail's couplings to
other signal nets, 1.89 mV without those between the pair's drains and the inputs. The
present order gives 0.18 mV at tt.

## Cell row

Row cell_preamp_gain of signoff/comparator.toml judges the preamplifier gain of the cell
alone in benches/comparator.sp. Its limit of 12 was set from the schematic before the final
layout: 20.51 at tt, 28.64 at ss and 12.78 at ff without wire loads
(`signoff sim signoff/comparator.toml comparator --corner tt,ss,ff --schematic -j 3`). The
loads and the pair set the gain, so the drawn cell may lose only what the segment ends and
the wiring add, and 12 leaves 6 % below the lowest corner.

## Results

`signoff run signoff/comparator.toml -j 1` ends in SIGNOFF PASS, with zero DRC errors, an
LVS match, row cell_preamp_gain met at tt, ss and ff (least 12.834 at ff) and the planted
fault caught by LVS. The cell measures 105.6 um by 161.8 um (17,094 um²), most of it in the
loads and in the vss tracks that shield the preamplifier's nets. The extracted cell in
benches/comparator.sp (`signoff sim signoff/comparator.toml comparator --corner tt,ss,ff -j 3`):

| Corner | Preamplifier gain | Kickback | Trip point | Decision delay |
|---|---|---|---|---|
| tt | 20.59 | 0.18 mV | -0.17 mV | 10.0 ns |
| ss | 28.74 | 0.16 mV | -0.17 mV | 5.6 ns |
| ff | 12.83 | 0.21 mV | -0.17 mV | 38 ns |

In 30 mismatch samples of the extracted cell at tt the trip point stays within -2.64 to
2.25 mV at three standard deviations (row comparator_offset,
`signoff sim signoff/mairo.toml comparator --corner tt --samples 30 -j 1`).

The extracted decision at ff (38 ns) is slower than the schematic's at ff (4.9 ns) because of
the wiring on the latch nodes (note on the comparator's layout key). The strobe stays high for
at least 6.7 us, which covers it many times over.

## Planted fault

tests/faults/comparator_pair_drain_swapped.patch wires the xmp1 unit of row 4 (gate inp) to
db instead of da. DRC stays clean and LVS refuses it, so signoff/comparator.toml lists it as a
fault that LVS must catch.
