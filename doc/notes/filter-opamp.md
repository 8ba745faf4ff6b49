# Filter op-amp noise and a second stable state

## Noise of the first sizing

The first filter op-amp read 165 nV/rtHz at 1 kHz against the 100 nV/rtHz budget, in a .noise
run of the op-amp alone in a gain of -1 with noiseless resistors (schematic, tt, a design run
that is not kept as a bench). The input pair was widened to 60u/1.5u and the stage-1 loads made
long (3u/8u units), which gives 90 nV/rtHz at 1 kHz in the same run.

## Second stable state

With its input common mode tied straight to its output common mode, the op-amp settles with
its outputs near a rail (3.27 V at tt, 0.56 V at ss, in a design run of the op-amp alone on
the schematic). In the filter the summing nodes see only
part of the output common mode and every ramp reaches the right state, but in the failed operating
point of the whole channel (see the note on it) the output-stage common-mode loop had
saturated with the stage-1 common mode about 40 mV off. It is open. The
start-up bench, which ramps the whole channel, is the check that covers it.
