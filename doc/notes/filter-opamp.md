# Filter op-amp noise and a second stable state

## Noise of the first sizing

The first filter op-amp read 165 nV/rtHz at 1 kHz against the 100 nV/rtHz budget. The input
pair was widened to 60u/1.5u and the stage-1 loads made long (3u/8u units), which gives
90 nV/rtHz at 1 kHz at tt.

## Second stable state

With its input common mode tied straight to its output common mode, the op-amp settles with
its outputs near a rail (3.27 V at tt, 0.56 V at ss). In the filter the summing nodes see only
part of the output common mode and every ramp reaches the right state, but the output-stage
common-mode loop saturates once the stage-1 common mode is about 40 mV off. It is open. The
start-up bench, which ramps the whole channel, is the check that covers it.
