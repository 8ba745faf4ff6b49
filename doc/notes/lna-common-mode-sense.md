# Input amplifier output common mode fell under large tones

The input amplifier alone, loaded as in the channel, lost its output common mode under large
1 kHz tones. At ss the common mode fell by 270 mV at 150 mVpp, the outputs clipped, and THD
crossed -60 dB at 124 mVpp (146 mVpp at tt, 174 mVpp at ff). These figures are from the first
cut with `signoff sim signoff/mairo.toml lna_swing --corner tt,ss,ff` (schematic), which made
the figures below too.

## Cause

The common-mode sense was two plain pMOS pairs (2u/4u at 0.5 uA), one per output against vcm.
They are linear only to about 0.2 V a side, which is the output at 40 mVpp. Beyond that both
pairs saturate and the common-mode loop loses its gain for most of each period.

## Fix

Each pair now has a tail of 0.25 uA on each side and about 4.3 Mohm of rhigh between its
sources, so it stays linear while the current in the resistor is below the tail, about 1 V a
side. The sum of the two vcm-side currents still feeds the 1:5 mirror into the sinks. The
limit that remains is headroom at the top of the swing at ss, 3.0 V and 0 C, where the source
of a sense device nears the supply. At 200 mVpp the common mode moves by 44 mV at ss against
8 mV at tt. The pairs are 8u/2u with their wells on their sources, to keep the gate-source
drop low.

| Corner | THD crosses -60 dB | THD at 150 mVpp | CM shift at 40 mVpp | CM shift at 150 mVpp | CM at rest against vcm |
|---|---|---|---|---|---|
| tt | 254 mVpp | -88.0 dB | 0.000 mV | 0.04 mV | -2 mV |
| ss | 220 mVpp | -82.8 dB | 0.009 mV | 3.0 mV | -45 mV |
| ff | 273 mVpp | -86.9 dB | 0.089 mV | 2.3 mV | +41 mV |

The static common-mode error comes from the tails against the current the sinks need, which
track each other only to a few percent over the corners, through a common-mode loop gain of
15 to 20 dB at 1 kHz.

## Alternatives that were dropped

A capacitive sense (1 pF cap_cmim from each output to a sense node, pseudo-resistors for its
dc level, and a copy of the network on vcm so that both come up divided alike) was linear over
the whole swing (THD crossing 184 to 253 mVpp, shift at 40 mVpp below 0.02 mV). It added nodes
that only pseudo-resistors hold at dc, and the whole channel then lost its dc solution. The
small-signal operating point of the channel bench landed in a false state at ss (filter outputs
at 0.49 V), and 9 of 10 cmrr samples at tt failed their operating point.

A resistive sense must not load R1. With 40 Mohm of rhigh a side, about 0.015 mm² of resistor
body, the loop gain at 1 kHz at ff still fell from 29.4 to 26.3, below the budget of 28.
