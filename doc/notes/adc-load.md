# Filter op-amp into a sampling ADC load

The ADC that the channel drives samples each output onto 2 pF through a transmission gate. Bench
adc_load models that load in benches/channel/sampler.inc: kit gates (nMOS 2u/0.45u with pMOS
4u/0.4u) driven from the supply with 20 ns edges, 10 us of track in every 33.3 us (30 kS/s), and a
reset of the capacitor to the bench's own vdd/2 for 2.3 us before each track. The sampling capacitor
is a plain 2 pF capacitor, so that it equals the plain load of the comparison run at every corner.
The bench runs the calibrated channel twice with a 40 mVpp differential 1 kHz tone, once into the
sampler and once into the plain 2 pF, and compares 60 samples over two whole periods.

A sample is the capacitor's differential voltage when the track gate starts to fall. The switches'
own charge injection, which appears once the gate has fallen, is left out of the rows because no
change of the channel can remove it. It is a step of 2.1 to 2.7 mV differential that follows the
signal almost linearly. The bench prints it as injection_mv, and the THD of the held values as
held_thd_db. At tt and ff the held values' THD is within 0.7 dB of the samples', but at ss, with 3.0
V of gate drive at 0 C, the injection's own distortion brings it to -74.04 dB on the repaired op-amp
and -68.68 dB on the drawn one, so the ADC's switches need their own budget.

## Failure

Into the sampler the op-amp of the landed channel left up to 0.86 mV of error at the end of the
track, against 0.5 mV, while the output noise of the channel is about 0.16 mV.

| Figure (bench adc_load) | tt, schematic | tt, extracted | ss, extracted | ff, extracted |
|---|---|---|---|---|
| sampled_thd_db | -71.26 dB | -70.44 dB | -70.91 dB | -70.68 dB |
| settle_error_mv | 0.764 mV | 0.858 mV | 0.801 mV | 0.816 mV |
| kick_mv, largest departure of an output from the plain-load run | 263.0 mV | 263.1 mV | 266.9 mV | 253.9 mV |
| plain_thd_db, the plain-load run at the same instants | -105.78 dB | -105.73 dB | -104.43 dB | -99.37 dB |

The schematic column comes from `signoff sim signoff/mairo.toml adc_load --corner tt --schematic`
and the extracted ones from `signoff sim signoff/mairo.toml adc_load --corner CORNER`, all on the
op-amp of f4d4ef7 (the extracted cell is the drawn op-amp of that commit). The schematic column and
the ss and ff columns were made before the bench took ngspice's default trtol (see the deck), which
moved the rows' figures by at most 0.08 dB and 0.009 mV where both were run (tt, extracted and
repaired schematic, and ff, repaired schematic).

## Cause

At the start of each track the capacitor shares its charge with the output, which jumps towards vcm
by about two thirds of its distance from vcm. The summing node follows the output through C2 (nearly
90 % of the jump), so both ends of the filter's R2 and R3 carry the kick until the op-amp has pulled
the output back. The charge that flows through them during that time changes the voltage on C1, and
C1 relaxes only with the filter's own poles (a time constant of about 30 us). The op-amp's inputs
are back within 10 uV after 2 us, while the output still carries the filter's error at the end of
the track, and part of it reaches the next sample.

The error therefore follows the volt-second area of the kick. An output that the sample pulls down
must be pulled up by the pMOS current source alone, at the 6 uA that it carries at rest, so it is
the slow side. In the channel runs above, an output kicked down took 1.2 to 1.3 us to come within 5
mV of the plain-load run, and an output kicked up 0.6 us. In a design run of the filter alone (code
22, the input amplifier's outputs as sources through 1 Mohm, schematic, tt), the output kicked down
stayed 125 to 170 mV off for 60 ns, and its area over the track was 3.6 times that of the other
side.

Other mechanisms were ruled out in the same design runs. The output common-mode loop is disturbed by
about 20 mV and recovers in about 3 us, which cancels in the differential sample. With 16 uA a side,
shortening the Miller zero resistor to two thirds changed the error by less than 0.01 mV. The sampler's charge
injection acts after the sample is taken (see above).

## Fix

The drivers of the output stage carry 14 uA a side instead of 5 uA. Drivers xn3 and xn4 go from
20u/1u to 56u/1u (14 times the 1 uA replica xnr), and the pMOS loads xp3 and xp4 from 30u/1u to
75u/1u (15 times the 1 uA of the common-mode amplifier's diode, for the driver and the 1 uA bleed).
Nothing else changes. In units, the driver is 14 of the replica's 4u/1u and the load 15 of the
diode's 5u/1u. The driver's gm rises from 97.5 to 251 uS (operating point of the op-amp in the
filter at code 22, schematic, tt, design run), so the unchanged zero resistor is now about 3.7/gm2
instead of 1.45/gm2 and the Miller zero moves below the output pole, which raises the differential
phase margin. More standing current was chosen over a charge reservoir because the reservoir would
need several pF of cap_cmim a side to lower the kick noticeably, which is a large part of the drawn
cell, and its series resistor adds a pole and a zero to the Miller loop. The current scales the area
directly. In the design run of the filter alone the settling error was 0.452 mV at 6 uA a side,
0.237 mV at 11 uA, 0.191 mV at 13.5 uA, 0.171 mV at 15 uA and 0.160 mV at 16 uA.

## Result

The figures after the fix are from the schematic (`--schematic`), because the drawn op-amp still has
the old output stage. Each row was made by `signoff sim signoff/mairo.toml BENCH --corner CORNER
--schematic`, except opamp_noise, which was made by `signoff sim signoff/filter_opamp.toml
opamp_noise --corner CORNER --schematic`.

| Figure | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| adc_load sampled_thd_db | -71.26 dB | -79.06 dB | -79.27 dB | -79.03 dB |
| adc_load settle_error_mv | 0.764 mV | 0.299 mV | 0.287 mV | 0.275 mV |
| adc_load kick_mv | 263.0 mV | 254.6 mV | 258.3 mV | 244.0 mV |
| adc_load held_thd_db | -71.19 dB | -79.96 dB | -74.04 dB | -79.21 dB |
| channel idd_ua | 53.196 uA | 69.592 uA | 67.97 uA | 71.57 uA |
| channel gain_db | 31.792 dB | 31.793 dB | 31.808 dB | 31.759 dB |
| channel thd_db | -118.3 dB | -118.81 dB | -114.57 dB | -99.9 dB |
| channel noise_uvrms | 3.967 uVrms | 3.967 uVrms | 3.875 uVrms | 4.155 uVrms |
| filter_loop pm_dm, pm_cm1, pm_cm2 | 89.9, 69.0, 91.3 deg | 109.6, 65.7, 91.2 deg | 122.2, 68.2, 95.5 deg | 98.7, 65.1, 89.0 deg |
| opamp_rail rail_error_mv | 5.457 mV | 5.679 mV | 5.734 mV | 5.495 mV |
| opamp_noise noise_nv | 89.598 nV/rtHz | 89.594 nV/rtHz | 86.298 nV/rtHz | 95.945 nV/rtHz |

The before figures of filter_loop, opamp_rail and opamp_noise come from the same decks run directly
in ngspice with the op-amp of f4d4ef7 and the tt models.

At ss the channel bench's small-signal deck fails its operating point with the new op-amp (every
node NaN at 0 C, the failure of the 1e16 ohm shunt described in design review item 27), while its
tone transient runs. The channel's ss figures above come from that bench's own tone record, read
with the bench's functions, and from its small-signal deck rerun by hand with `.option rshunt=1e14`,
which solved by Newton with the DC pins carrying 9.1 pA and 3.4 pA.

The bench takes about 5 minutes of CPU time at tt (3.0 minutes for the run into the sampler and 2.0
for the run into the plain 2 pF). With the trtol of 1 that the controller's bridge imposes it took
about 8.5 minutes.

## With the C2 extension held at vcm

The LFP setting's C2 extension, switched out in the spike setting, was later held at vcm instead of
shorted to the output (note on the LFP setting). It then hangs 7.7 pF from each output to vcm, which
takes part of the sampler's charge before the op-amp answers. On the extracted op-amp with the
other blocks schematic (`signoff sim signoff/mairo.toml adc_load --corner tt`, then ss and ff):

| Figure | tt, output short | tt, vcm hold | ss, vcm hold | ff, vcm hold |
|---|---|---|---|---|
| adc_load sampled_thd_db | -78.90 dB | -85.93 dB | -84.56 dB | -86.83 dB |
| adc_load settle_error_mv | 0.302 mV | 0.125 mV | 0.148 mV | 0.097 mV |
| adc_load kick_mv | 231.7 mV | 179.2 mV | | |

The output stage keeps its 14 uA a side. Scaling the filter's own settling against its standing
current, and assuming that the hold divides the error by the same 2.4 at every current, about
6 uA a side would keep today's 0.30 mV and about 11 uA a side would stay below the 0.16 mV of
output noise. This is an estimate, not a simulated design.
