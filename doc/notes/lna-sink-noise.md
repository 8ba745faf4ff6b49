# Input amplifier sinks as noisy as its input pair

In the channel's noise log of the first cut (`signoff sim signoff/mairo.toml channel --corner
tt`, schematic), the fixed sinks (xn1, xn2, 14u/8u at 8 uA) gave 36.0 uVrms each at the output and the
common-mode sinks (xn3, xn4, 4u/2u at 2 uA) 44.7 uVrms each, against 60.7 uVrms for each input
device. Together the sinks gave 89 % of the pair's noise power, where their comment promised a
few percent. The fixed sinks kept only 103 to 114 mV between Vds and Vdsat.

## Cause

The sink noise is almost all flicker (0.89 of 0.95 uVrms input-referred for xn1, 1.16 of 1.18
for xn3, from ngspice's per-source listing). Referred to the input, a sink's flicker noise
scales with its current over the square of its length, almost independently of its width, so
the 2u-long common-mode sinks were the worst.

## Fix

The fixed sinks are 14 fingers of 1u/16u (7.5 uA), matched to a 1u/16u reference diode, and
the common-mode sinks are 5 fingers of 1u/12u (2.5 uA). The cascode bias diode (0.5u/40u) sets
about 0.56 V across the sinks, so both run near 0.4 V of overdrive and keep at least 200 mV of saturation margin.

| Figure | First cut | Now |
|---|---|---|
| fixed sink, each, output uVrms at tt | 36.0 | 19.7 |
| common-mode sink, each, output uVrms at tt | 44.7 | 13.8 |
| input device, each, output uVrms at tt | 60.7 | 60.8 |
| sinks against the pair, noise power | 89 % | 16 % |
| channel noise, uVrms (tt, ss, ff) | 4.41 at tt | 3.96, 3.89, 4.14 |
| fixed sink Vds - Vdsat at ss, 3.0 V, 0 C | 114 mV | 200 mV |
| common-mode sink Vds - Vdsat at ss | | 253 mV |

The new figures are from `signoff sim signoff/mairo.toml channel --corner tt,ss,ff` and an
operating point of the amplifier alone at ss, on the schematic.
