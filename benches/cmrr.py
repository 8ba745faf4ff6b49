#!/usr/bin/env python3
"""CMRR at 1 kHz: the channel after calibration with code 22 held, one mismatch sample a run.
The code of the corner's own calibration is not searched for here, because the banks scale
both halves alike and the rejection at 1 kHz barely moves with it."""

import sys
from math import log10
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from channel import (CONVERGENCE, CORE, LOGIC_LEVELS, STEADY, BenchError, bench_main, check_operating_point,  # noqa: E402
                     environment, held_code, measured, preamble, run, settle_held)

CODE = 22

REJECTION = CONVERGENCE + STEADY + """
.param common=0
vsp sourcep 0 dc 0 ac 0.5
vsn sourcen 0 dc 0 ac 0.5 {{180 * (1 - common)}}
rsp sourcep inp 10k
rsn sourcen inn 10k
""" + CORE + """
.control
* a 2 ms transient fallback, so the op-amp's sense loops settle when Newton's iteration fails
optran 1 1 1 1u 2m 0
ac lin 1 1k 1k
let differential = mag(v(outp) - v(outn))
print differential
alterparam common=1
reset
ac lin 1 1k 1k
let converted = mag(v(outp) - v(outn))
print converted
op
print v(outp) v(outn)
.endc
.end
"""


def main():
    env = environment()
    folder = Path(env["dir"])
    settle_held(env, folder, CODE)
    deck = preamble(env, folder, "channel common-mode rejection") + REJECTION.format(
        vdd=env["vdd"], vddd=env["vddd"], logic=held_code(env, CODE), levels=" ".join(LOGIC_LEVELS))
    log = run(folder, "rejection", deck, transient_op=True)
    check_operating_point(env, log)
    differential, converted = measured(log, "differential"), measured(log, "converted")
    if not (differential > 0 and converted > 0):
        raise BenchError(f"gains of {differential} and {converted} give no rejection")
    print(f"gain_dm = {differential:.6g}")
    print(f"gain_cm_to_dm = {converted:.6g}")
    print(f"cmrr_db = {20 * log10(differential / converted):.3f}")


if __name__ == "__main__":
    bench_main(main, "cmrr")
