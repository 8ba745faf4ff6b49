# Merged fingers in the extracted netlists

Magic writes every finger of a drawn device as a device of its own, and every dummy too. The
extracted filter op-amp holds 72 MOS devices where its schematic holds 29, and each costs a PSP
evaluation at every Newton iteration. `make reduced` (mairo/reduce.py) writes the netlist that
the channel's benches simulate, build/reduced/filter_opamp.spice, from Magic's extraction:

- Fingers with the same model, gate, bulk, length and finger width and the same two channel
  nodes, in either orientation, become one device with m equal to their count. Each copy
  carries the mean of the fingers' diffusion area and perimeter at each node, so the totals
  are those of the extraction.
- Dummies whose four terminals are on one net are dropped. A device with one terminal on
  another net stays.
- A finger with no source area is left alone, because the kit's model then computes its
  areas from its width.
- Every capacitor, resistor and node stays.

The op-amp goes from 72 to 25 MOS devices, with 13 dummies dropped. signoff checks the merged
netlist against the schematic and Magic's capacitance (`extracted` in signoff/mairo.toml):
in a copy of the op-amp's own configuration with the same key, `signoff run` passed its LVS
and extraction checks.

## Merging by ng failed

The first version merged the fingers into one device with their total width and ng equal to
their count. Its figures agreed with Magic's netlist at tt and ff, but at ss the op-amp's noise
bench (plain Newton from its node set) found no operating point, where Magic's netlist, the
same netlist with its dummies dropped, and the same netlist in reversed device order all
converged. With m in place of ng it converges at every corner. The kit scales threshold and
mobility mismatch with m·w·l, so a device of m copies has the mismatch of its fingers in
distribution. Its copies share one 3 nm draw of width and length, which against fingers of
0.4 um and more is a small part of the whole.

## Agreement

All figures are at tt unless named, from `signoff sim` with Magic's netlist (signoff/mairo.toml
before the key took the merged one) and with the merged one, schematic for every other block.

| Bench | Figure | Magic's netlist | Merged |
|---|---|---|---|
| channel | gain | 31.7925 dB | 31.7925 dB |
| channel | noise | 3.9674 uVrms | 3.9674 uVrms |
| channel | supply current | 68.882 uA | 68.882 uA |
| channel | THD at 1 kHz | -118.55 dB | -118.27 dB |
| filter_loop | differential phase margin | 95.758 deg | 95.758 deg |
| filter_loop | common-mode margins | 58.24, 81.053 deg | 58.24, 81.053 deg |
| opamp_rail | recovery from a rail | 4.325 mV | 4.325 mV |
| opamp_noise | input noise at 1 kHz, tt, ss, ff | 89.508, 86.198, 95.865 nV/rtHz | 89.497, 86.198, 95.852 nV/rtHz |

The THD figures lie at the transient's own residue. The noise bench's figures differ by about
1e-4, the relative tolerance of the operating point. At tt the channel bench took 226 s of CPU
with Magic's netlist and 201 s with the ng merge, both run at the same time; the op-amp is a
small part of the channel, and the merge matters most for a cell with many fingers.
