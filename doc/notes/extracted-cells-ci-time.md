# Layout keys of the OTA and the comparator

The comparator is drawn (layout/comparator.py) and passes its own sign-off: DRC, LVS,
extraction, one row on the cell alone and an electrical layout fault that LVS refuses. The
input amplifier's OTA was drawn for the sizes of its common-mode repair and passed the same
checks, and left this release with that repair (note on the input amplifier's common-mode
loop). The layout keys of both cells in the channel's configuration, which make every bench
simulate the extracted netlists, were tried once and withdrawn.

## What failed

In the clean-clone CI run of dd617b6, with the keys of filter_opamp, lna_ota and comparator, the
channel's benches took 264.6 CPU-minutes against 135.8 in the run of 3c13114 with the op-amp's key
alone, and the run passed 30 minutes of wall time on 8 cores before its faults had finished. Two
runs stopped with a time step too small: adc_load at tt (the plain-load transient, at 55.7 us)
and startup_supplies_together at tt (at 19.5 us of the ramp, at node iref). Every other row was
met, CMRR among them (74.1 to 82.4 dB over the 10 samples).

| Bench | CPU-minutes, op-amp extracted (3c13114) | with lna_ota and comparator extracted (dd617b6) |
|---|---|---|
| startup (12 runs) | 25.4 | 58.5 |
| comparator (33 runs) | 20.8 | 44.9 |
| cmrr (10 runs) | 22.6 | 44.0 |
| adc_load (3 runs) | 16.1 | 29.7 |
| trim (48 runs) | 20.5 | 29.6 |
| channel (3 runs) | 10.5 | 18.2 |
| model (3 runs) | 10.1 | 18.6 |
| lfp (3 runs) | 6.0 | 12.6 |
| lna_swing (6 runs) | 0.7 | 4.1 |

The times are the spans from each run's command file to its last log line in build/signoff/mairo,
with eight single-thread runs at a time.

Part of the CMRR bench's time came from the common-mode repair, not from the extraction: two of
its samples took about 25 minutes for their operating point with the repaired schematic too.

## Cause

The extraction writes every finger as a device of its own. The repaired OTA's schematic has 34 instances,
its extracted netlist 169 devices (the pair's 80 fingers and their dummies among them) and 335
coupling capacitors, and the comparator's 81 devices and 390 capacitors. Device evaluation
dominates the transients, so every bench that holds the OTA slowed by 70 to 100 %. The two
failed steps were not traced further.

KLU in place of the sparse solver was tried on trim, startup and cmrr at tt. Trim took no less
time, and the CMRR deck's operating point failed Newton and fell back to a transient, which the
bench refuses, so the decks were left on the sparse solver.

## Next

The keys come back when the benches fit the time with them: fewer steps in the start-up and
trim transients where their rows allow, and the two failed runs traced to the node that stalls.
Until then the channel's benches simulate the comparator's schematic, which carries no wire
loads, because LVS compares it with the drawn cell, and the OTA's schematic with its wire loads.

## Keys back with merged fingers

The keys of both cells are back in signoff/mairo.toml. Each points at its extraction with the
parallel fingers merged and the shorted dummies dropped (`make reduced`, note on merged
fingers): the OTA goes from 153 to 32 MOS devices and the comparator from 55 to 38, and every
capacitor and resistor stays. With its fingers merged the extracted OTA costs about as much
time as its schematic (channel at tt 250.4 against 252.1 s of user CPU, note on the OTA's
layout). The comparator still costs more than its schematic, and the CMRR bench's two-pass
operating point (note on the input amplifier's common-mode loop) saves more than that. The
start-up stop at 19.5 us was traced to the calibration block's level shifters flipping during
the common supply ramp, where the step control had let the step grow (note on the OTA's
layout). In the configured rows it did not recur, and the LFP setting with both supplies
together, which no row runs, still stops there with the OTA's key. The CPU minutes of each
bench with both keys are in the README, from the CI run that it names.
