# Symmetry of the filter op-amp layout

The first layout of the filter op-amp coupled its two halves to different neighbours. The
capacitances below are summed by mairo/couplings.py over every coupling capacitor between two
nets of the extracted cell, for the layout of commit f4d4ef7 and for the redrawn layout of
commit 7812c28, before its output stage was resized. Each layout script was run from its commit,
its GDS extracted by `signoff extract` through a copy of signoff/filter_opamp.toml that points at
that GDS, and the netlist summed by `python3 -m mairo.couplings NETLIST --rows 300`. The script
sums the inner nodes of a resistor chain under the chain's name (o1p~sense1), and leaves the
nodes that no device touches (floating metal and the rhigh bodies, which Magic ties to ground
through 1e15 ohm) out of the couplings. The totals count them.

| Nets, p side / n side | First layout, p | First layout, n | Redrawn, p | Redrawn, n |
|---|---|---|---|---|
| o1p, o1n to tail1 | 16.84 fF | 3.92 fF | 2.67 fF | 2.60 fF |
| o1p, o1n to sense2 | 0.48 fF | 10.11 fF | 0.25 fF | 0.31 fF |
| outp, outn to vdd | 1.85 fF | 9.57 fF | 10.89 fF | 10.91 fF |
| o1p, o1n to cm1 | 7.06 fF | 0.76 fF | 0.18 fF | 0.18 fF |
| o1p, o1n to sense1 | 8.57 fF | 2.73 fF | 7.87 fF | 7.77 fF |
| outp, outn to vss | 47.61 fF | 44.64 fF | 80.75 fF | 80.56 fF |
| o1p, o1n to ibias2 | 0.00 fF | 2.68 fF | 0.00 fF | 0.00 fF |
| outp, outn to cm2 | 0.00 fF | 2.43 fF | 0.18 fF | 0.18 fF |
| inp, inn to tail1 | 13.73 fF | 12.18 fF | 11.74 fF | 11.72 fF |
| o1p to inp, o1n to inn | 2.73 fF | 3.99 fF | 2.06 fF | 2.06 fF |
| o1p, o1n to vdd | 0.03 fF | 0.81 fF | 19.26 fF | 19.27 fF |
| o1p, o1n, total | 66.76 fF | 54.37 fF | 152.50 fF | 152.06 fF |
| outp, outn, total | 64.22 fF | 69.73 fF | 134.63 fF | 134.31 fF |
| inp, inn, total | 25.99 fF | 26.11 fF | 25.49 fF | 25.61 fF |

In the redrawn layout no coupling of a p net differs from its n twin's by more than 0.36 fF
(o1p and o1n to vss). The twins' total capacitance has grown, mostly to the supply tracks that
now flank them, and the differential coupling between o1p and o1n is 49.0 fF (1.45 fF before)
and between outp and outn 31.2 fF (0.99 fF), against the 4 pF miller capacitors and the
3.5 pF load. The halves of each common-mode sense resistor were separate meanders
about 100 um apart, and are now interleaved segment by segment.

## Cause

The Metal2 trunks carried every p net on the left and every n net on the right, each beside
different nets (o1p beside tail1 and sense1, o1n beside ibias2 and sense2, outn beside vdd).
In the channels a twin's track reached from its trunk to its devices only, so o1p and o1n
ran over different lengths beside different tracks (o1p beside cm1 below row 1).

## Fix

- Each sense resistor is drawn as two chains of straight rhigh segments, alternating p and n
  on a 0.68 um pitch, linked in series by Metal1 staples and Metal2 bars that hop over the
  other chain's heads. A straight segment is as long as the schematic's bent segment plus its
  share of the bends (50 of 49.41 um and 26 of 47.505 um), which gives the schematic's
  effective length, and LVS merges each chain into the schematic's resistor.
- The twin trunks (o1p, outp on the left, o1n, outn on the right) lie at equal distances from
  the axis, each between two vss trunks and outside the trunks of the common nets, which are
  drawn on one side only.
- In every channel the two twins run side by side between two supply tracks and over the same
  span, from one twin's trunk to the other's.
- The inputs and sense1 climb from one channel to the next beside the cross-quad, so the input
  tracks stay as short as before.

The cell measures 123.1 by 298.2 um (36,711 um², figure filter_opamp.area_um2 of `signoff run
signoff/filter_opamp.toml`), against 154.1 by 227.8 um (35,096 um²) before.

## Output stage

The sizes of xn3, xn4, xp3, xp4, xn5, xn6 and xnr (w, l and fingers) are set in OUTPUT_STAGE
at the top of layout/filter_opamp.py, and rows 2 and 3 are drawn as tall as a 15 um finger.
Two copies of the script with every one of these widths tripled, once by tripling the fingers
and once with fingers of up to 15 um, passed DRC (`signoff run signoff/filter_opamp.toml --only
drc` on their GDS) with the cross-quad, the passives and the trunks in the same places and the
cell the same size. A new size also needs the schematic's, or LVS refuses the cell.

## Loop margins

Phase margins from filter_loop on the extracted op-amp (`signoff sim signoff/mairo.toml
filter_loop --corner tt,ss,ff -j 2`, worst of codes 0 and 63):

| Loop | First layout, tt / ss / ff | Redrawn layout, tt / ss / ff |
|---|---|---|
| Differential | 86.7 / 97.8 / 76.2 deg | 85.8 / 97.0 / 75.3 deg |
| Stage-1 common mode | 65.5 / 68.5 / 64.5 deg | 61.6 / 64.6 / 61.0 deg |
| Output common mode | 90.0 / 94.7 / 87.2 deg | 84.7 / 89.9 / 82.5 deg |

Most of the loss in the common-mode loops comes from the resistor model, not from wiring. The
rhigh model places each device's capacitance at its two ends, so one bent device puts half of it
on the sense node, while 50 segments spread it along the resistor as the drawn resistor has it.
With every wiring capacitor deleted from both extracted netlists (a design run of the tt
filter_loop decks by hand, not kept as a bench), the stage-1 margin was 69.4 deg before and
65.6 deg after, and the output margin 94.4 and 90.4 deg.

## Other rows

On the redrawn layout, opamp_noise gives 89.5, 86.2 and 95.9 nV/rtHz at tt, ss and ff (`signoff
run signoff/filter_opamp.toml`, which ends SIGNOFF PASS), and opamp_rail gives 1.82 mV at tt.
The channel bench at tt gives 31.79 dB, 7.598 kHz, -118.3 dB THD, 3.97 uVrms and 51.9 uA
(`signoff sim signoff/mairo.toml channel --corner tt`), as with the first layout.
Over ten mismatch samples at tt, cmrr gives 71.19 to 102.96 dB with a median of 78.14 dB, against
71.19 to 103.01 dB and 78.14 dB for the first layout in the same run setup (`signoff sim
signoff/mairo.toml cmrr --corner tt --samples 10 -j 2`). The channel's rejection is set by the
input amplifier's pair (see the note on its CMRR), so the op-amp's symmetry does not move it.

## With the repaired output stage

The output stage was then drawn at the sizes of the ADC-load repair (drivers 56u/1u in four
fingers, loads 75u/1u in six) by changing the script's output-stage table alone. The cell kept its
outline (123.1 by 298.2 um, 36,711 um², from signoff's area figure) and passed DRC and LVS, and the
extracted couplings stayed symmetric. `signoff extract signoff/filter_opamp.toml` followed by
`python3 -m mairo.couplings` (which reads build/extracted/filter_opamp.spice) prints:

| Coupling, p side / n side | p | n | Difference |
|---|---|---|---|
| o1p, o1n to vss | 72.98 fF | 72.62 fF | 0.36 fF |
| inp, inn to vss | 2.16 fF | 2.47 fF | 0.31 fF |
| outp, outn to vss | 82.25 fF | 81.96 fF | 0.30 fF |
| inp, inn to sense1 | 0.18 fF | 0.00 fF | 0.18 fF |
| nzp, nzn to vss | 23.49 fF | 23.36 fF | 0.13 fF |
| outp, outn to vdd | 12.90 fF | 12.92 fF | 0.02 fF |
| o1p, o1n, total | 158.26 fF | 157.82 fF | 0.44 fF |
| outp, outn, total | 140.64 fF | 140.22 fF | 0.42 fF |

The largest difference between twin couplings is 0.36 fF (largest_twin_difference_ff, o1p and
o1n to vss). The twin names are the table TWINS at the top of mairo/couplings.py.

On this layout opamp_noise gives 89.5, 86.2 and 95.9 nV/rtHz at tt, ss and ff (`signoff sim
signoff/filter_opamp.toml opamp_noise --corner tt,ss,ff -j 2`), and opamp_rail gives 4.33, 4.20 and
4.35 mV (`signoff sim signoff/mairo.toml opamp_rail --corner tt,ss,ff`). Both benches accept
only an operating point that Newton's method reaches without gmin stepping, source stepping or the
transient fallback. Before that, opamp_rail took the operating point of its starts from the upper
rail and from split at ss from the transient fallback, which lets go of the .ic clamp: the outputs
of both starts began near 0.32 V, so at ss the bench never tested recovery from the upper rail or
from split.

## Simulation time of the extracted cell

The interleaved chains brought about 300 inner nets and 1,750 coupling capacitors into the
extracted netlist (187 capacitors and 6 inner nets before). With ngspice's default sparse solver
every factorisation of a deck that holds the cell became far slower, and the first CI run on this
layout stopped the model bench at its time limit: one 2.5 ms distortion transient of the filter
(reltol 1e-6) had not finished after 17 minutes on a loaded machine. The same transient cut to
0.3 ms took 94.7 s with the new cell, 2.5 s with the old one and 6.4 s with the new cell's
coupling capacitors deleted, each with the same 1208 time points and 2414 iterations, so the cost
was in the factorisation alone. With KLU it took 4.6 s.

The decks that hold the extracted op-amp and run no .noise therefore select KLU: the channel's
calibration transients (benches/channel/start.inc, shared by the channel, adc_load, lfp and model
benches), the LFP tone and setting change, opamp_rail and filter_loop. The .noise decks keep the
sparse solver, because KLU breaks .noise. At tt the rows' figures stayed as they were within the
transients' own floor (`signoff sim signoff/mairo.toml BENCH --corner tt` before and after):
filter_loop and opamp_rail gave the same margins and errors, the channel's THD moved from -118.46 to
-118.68 dB and adc_load's sampled THD stayed at -78.9 dB.

The model's filter distortion transient was first kept on the sparse solver, at about 6 minutes a
run. With KLU its third harmonic showed a residue near -130 dB at the lower steps, and at ss and ff no
three steps of the filter's ladder followed the cube. Even on the sparse solver the ladder at ff rose
43.1 dB a decade (-135.4, -128.5 and -122.4 dB at 28, 40 and 56 mVpp) with no cubic trend below, so
the model bench failed there. The cause was the filter's own fifth-order term at the top of the ladder
and the transient's step-dependent residue at the bottom, not the solver. The model now takes an
upper bound where no window follows the cube, and its filter tones run on KLU again on a shorter
ladder (see the note on the model's fits).
