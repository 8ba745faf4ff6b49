# Input amplifier summing node left the DC matrix singular

The first input amplifier bench failed its operating point with a singular matrix at the
summing nodes.

## Cause

The kit's cap_cmim puts a 55 mohm resistor in series with its top plate. With the top plates
of Cin and Cf on the summing node, which only the pseudo-resistor holds at DC, the node became
a pure series resistor into capacitors.

## Fix

The units of Cin and Cf are turned round so their bottom plates face the summing node. This
adds about 0.21 pF there (feedback factor about 1/23), which the gain and noise figures
include. The loop and .ac benches of the amplifier still hold each summing node to its output
with a 1e24 H inductor, open over the whole sweep, and put a 1e14 ohm shunt on every node,
because Newton cannot settle the amplifier at ss and 0 C from its own start. The shunt sets the
high-pass corner that lna_ac reads at tt and ss (below 0.01 Hz either way) and moves it at ff
and 70 C, where the corner is highest, from 0.49 to 0.48 Hz (lna_ac, schematic, before and
after the shunt).
