# Filter op-amp's common-mode loops and vcm

In the spike setting both common-mode loops of the filter op-amp had 32 to 40 degrees of phase
margin in the channel, against the specification's 50. The differential loop and the LFP setting
held. Bench filter_loop had not shown it, because it drove vcm from an ideal source and fed the
filter from 1 Mohm to that source.

## Cause

In the spike setting each 7.67 pF extension of C2 hangs from its output, and its switched-out
plate was held at vcm. The outputs' common mode therefore drove vcm through 15.3 pF, against
vcm's own 5 pF and the bias divider's 0.8 Mohm. Above about 10 kHz vcm followed three quarters of
the outputs' common mode. vcm is the reference of the output common-mode loop (xnc2b), and the
stage-1 loop is measured with that loop closed, so both loops gained a lag near their crossovers
and their crossovers fell from about 110 and 130 kHz to about 67 and 69 kHz.

## Bench

filter_loop now measures the op-amp in the channel as built. The bias block supplies vcm and the
op-amp's currents from a 1 uA reference, the input amplifier (OTA extracted) drives the filter
from 10 kohm electrodes, cal and its level shifters (comparator extracted) drive the code and
settle lines, xlslfp drives lfp, the wire loads are channel_core's, and each output drives the
ADC's track gate and 2 pF. Each case runs once with the track gate on and once with it off. The
loops are opened at the pins of the extracted op-amp, as before, at codes 0 and 63 in both
settings. Newton's iteration does not find the input amplifier's state from its own start, so its
outputs are pinned at DC through 1e24 H. The pins' level comes from one secant step for each code,
and a case whose pins carry 1 nA or more fails. In the runs below and at the crossings they
carried at most 0.21 nA.

The bench on the circuit before the repair (`signoff sim signoff/mairo.toml filter_loop --corner
tt,ss,ff`, at commit 96c4362, extracted op-amp, OTA and comparator), worst of codes and sampler
phases:

| Loop, spike setting | tt | ss | ff |
|---|---|---|---|
| stage-1 common mode | 33.7 deg | 32.0 deg | 37.9 deg |
| output common mode | 35.8 deg | 33.8 deg | 40.2 deg |

The differential loop had 95.7, 106.8 and 85.7 deg, and the LFP setting 57.9 and 82.4 deg at tt.
With the track gate off the stage-1 margin was 0.7 to 0.9 deg lower than with it on.

## Repair

The two C2 extensions' hold gates now meet at one node, c2hold, which a 2 Mohm rhigh ties to
vcm. The differential signal leaves c2hold at rest, so the extensions hold the same charge as
before and a setting change under signal stays seamless. The outputs' common mode moves c2hold
through 15.3 pF, and near the loops' crossovers the 2 Mohm passes vcm about an eighth of it by
hand. At DC c2hold sits at vcm. The resistor is 617.6 um of rhigh at 0.5 um.

Hold resistors of 2, 5 and 10 Mohm were compared first in a reduced copy of the bench (spike
setting, code 0, both sampler phases, tt), on the extracted op-amp and on its schematic. Tying
c2hold to the op-amp's own output sense node instead was tried on the schematic only, because it
needs a new pin on the drawn cell.

| Hold | Extracted, stage-1 and output | Schematic, stage-1 and output |
|---|---|---|
| vcm directly (before) | 33.9, 35.8 deg | 46.1, 48.9 deg |
| 2 Mohm to vcm | 62.0, 86.8 deg (whole bench) | 69.4, 95.3 deg |
| 5 Mohm to vcm | 59.6, 84.3 deg | 67.0, 92.9 deg |
| 10 Mohm to vcm | 58.8, 83.3 deg | 66.2, 92.0 deg |
| op-amp's output sense node | not run | 69.8, 102.6 deg |

2 Mohm was kept. It keeps the relaxation of c2hold after a change to the spike setting near 31 us,
and it needs no change to the drawn op-amp.

## After the repair

filter_loop at tt, ss and ff (`signoff sim signoff/mairo.toml filter_loop --corner tt,ss,ff`,
extracted op-amp, OTA and comparator), worst of codes 0 and 63 and both sampler phases:

| Loop | tt | ss | ff |
|---|---|---|---|
| differential, either setting | 95.7 deg | 106.8 deg | 85.7 deg |
| stage-1 common mode, spike | 62.0 deg | 64.2 deg | 62.7 deg |
| stage-1 common mode, LFP | 57.9 deg | 60.8 deg | 57.5 deg |
| output common mode, spike | 86.8 deg | 91.2 deg | 85.8 deg |
| output common mode, LFP | 82.4 deg | 87.6 deg | 80.0 deg |

The same bench at the eleven crossings of make corners (`signoff sim sweeps/corners.toml
filter_loop`, outside CI) met every loop. The lowest margins were 85.5 deg (differential,
sf_bcs_3v6_70c), 55.3 deg (stage-1, ff_bcs_3v0_0c, LFP setting) and 78.7 deg (output,
ss_bcs_3v0_0c, LFP setting), and in the spike setting 59.8 and 83.3 deg (ff_bcs_3v0_0c).

At tt the channel, lfp and adc_load benches gave the same gain, cutoff, THD and noise as CI
f98c36e, and the same setting-change departures (0.93 and 1.19 mV). adc_load's settling error
rose from 0.126 to 0.132 mV and its sampled THD moved from -85.8 to -85.4 dB, because the
extensions no longer take the common-mode part of the sampler's kick.

## Benches that the repair upset

The first clean-clone CI run of the repair (commit c70d71e) failed two benches at tt, both in
ngspice's solver rather than in a row's figure.

The model bench's filter deck lost its operating point. From ground, Newton's iteration and gmin
stepping failed, and the transient fallback settled with the outputs near 1.1 V, which the bench
refuses. The C2 extensions' plates and c2hold now start from node sets at vcm, where they sit at
DC, in the filter deck and the filter's tone deck. Dynamic gmin stepping then converges at tt, ss
and ff, to the same outputs as before within 4 uV, and the model bench at tt gives the figures of
CI f98c36e (71.04 dB, 0.013 dB, 31.861 dB).

Start-up with both supplies together stopped at 19.41 us with a time step too small. In that
case all ten level shifters (code, settle, cal_en, strobe and lfp) power up with their outputs
high and flip together when vddd reaches about 0.57 V, which also switches the C2 extensions from
the summing nodes to c2hold. The sparse solver stalled there with the repaired filter, and with
a maximum step of 0.2 us or a shunt of 1e14 ohm the LFP setting still stalled. With KLU both
settings pass at tt, and the start-up bench runs about a quarter faster, so the start-up deck now
uses KLU. Its twelve runs at tt, ss and ff end 427.01 to 437.02 us after the supply, as before.

## Start-up with c2hold

In CI ffa8eb6 the start-up bench's band_us (vdd at 90 % until the outputs alone stay within their
band) was 5.2 to 17.1 us in the LFP setting and with the analog supply first, and 9.6 to 16.5 us
in the other spike cases, but 28.9 us (tt) and 32.3 us (ff) in the spike setting with the logic
supply first, and 32.3 us at ff with both supplies together; settle_us, set by the end of
calibration, stayed 427.01 to 437.02 us. A scratch copy of the start-up deck that also saved vcm
and c2hold, run at tt in all four cases (`signoff sim signoff/mairo.toml startup --corner tt`, not
committed), shows why. While the level shifters still hold the spike setting, c2hold rides on the
outputs through the C2 extensions, lags vcm during the ramp (0.70 against 0.99 V at 28.5 us), then
overshoots it (1.79 V at 45 us) and returns through its 2 Mohm with a time constant of about 30
us. That current lifts vcm through the bias block's divider, to 1.688 V against 1.650 V at 50 to
55 us, the outputs' common mode follows 37 mV high, and the differential output leaves its 20 mV
band for a moment (20.3 mV at 55 us at tt), which sets band_us. In the LFP setting c2hold sits on
vcm throughout (within 6 mV from 20 us on). Calibration does not use vcm, and settle_us of every
start-up run is unchanged.
