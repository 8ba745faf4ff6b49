#!/usr/bin/env python3
"""Channel bench: calibration with the controller acting, a 1 kHz tone after done, then .ac and .noise
with the code that was found. Run by signoff as a command bench, at the corner it sets."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mairo.noise import input_referred  # noqa: E402
from mairo.spectrum import RecordError, amplitude, thd_db  # noqa: E402

TONE_START = 500e-6
TONE_HZ = 1e3
TONE_PERIODS = 2
STOP = 3.5e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

BLOCKS = ["lna.spice", "filter.spice", "cal.spice"]
LOGIC_LEVELS = ["code_lv5", "code_lv4", "code_lv3", "code_lv2", "code_lv1", "code_lv0"]


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "vddd", "corner")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: this bench runs under signoff") from None


def own_copy(folder, name):
    """A block file with the controller's image linked here, because ngspice lowers the case of sim_args."""
    text = (ROOT / "spice" / name).read_text().replace("$ROOT/build/cal_ctrl.vvp", "cal_ctrl.vvp")
    (folder / name).write_text(text)
    return folder / name


def preamble(env, folder, title):
    vvp = ROOT / "build" / "cal_ctrl.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make build first")
    shutil.copy(vvp, folder / "cal_ctrl.vvp")
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in BLOCKS]
    lines += [f".include {own_copy(folder, name)}" for name in ("cal_ctrl.spice", "channel.spice")]
    return "\n".join(lines)


def run(folder, name, deck):
    """Run a deck. An operating point that only ngspice's transient continuation found fails it."""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1500)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|transient op", line, re.I)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice {name}: {problems[:2] or ['exit code %d' % done.returncode]}; see {folder / name}.log")
    return log


def measured(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})", log)
    if not found:
        raise BenchError(f"the measure {name} found nothing")
    return float(found[-1])


def table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name} can't be read: {error}") from None
    if data.shape[1] < 2 * columns or data.shape[0] < 2:
        raise BenchError(f"{path.name} has {data.shape} where {columns} columns were written")
    return data


# Gmin stepping from the default 1e-12 S never settles the summing nodes, which only the
# pseudo-resistors hold at DC, so the operating point starts lower and takes more iterations.
CONVERGENCE = "\n.option gmin=1e-14 itl1=1000"

# DC aids of the small-signal runs. A 1e24 H inductor ties each summing node of the input
# amplifier to the output that its pseudo-resistor returns to, which is where the pseudo-resistor
# holds it at DC, and is open at every frequency analysed. The off legs of cal and the
# pseudo-resistor chains are held only by leakage, so every node also gets 1e16 ohm to ground.
# That shunt pulls the pseudo-resistor chains' inner nodes about 0.5 V below the output at ss
# and 0 C, which raised the integrated input noise there from 4.28 to 4.35 uVrms (schematic).
DC_AIDS = """
.option rshunt=1e16
lholdp xdut.xlna.sumn xdut.lna_outp 1e24
lholdn xdut.xlna.sump xdut.lna_outn 1e24
"""

# supplies from a ramp, logic supply first, and the off-chip reference
RAMP = """
vddd vddd 0 pwl(0 0 10u {vddd})
vdd vdd 0 pwl(0 0 10u 0 30u {vdd})
iref vdd iref pwl(0 0 10u 0 30u 1u)
rext rext 0 1meg
cext rext 0 20p
"""

# supplies after calibration with the controller's outputs held
STEADY = """
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 1u
rext rext 0 1meg
cext rext 0 20p
{logic}
vsettle settle_lv 0 0
"""

# The calibrated channel's state just before the tone, written by the transient, serves as node
# sets, because the aids alone left Newton's iteration dependent on the code. Only the nodes of
# the channel core and its pins are kept, renamed for the core alone.
CORE_NODES = re.compile(r"^\.ic v\(xdut\.xcore\.(\S+)\) = (\S+)$|^\.ic v\((outp|outn|inp|inn|iref|rext)\) = (\S+)$")

# the channel without its controller, loaded by the ADC
CORE = """
xdut inp inn outp outn iref rext cal_en strobe cmp {levels} settle_lv vdd vddd 0 channel_core
ccmp cmp 0 20f
cloadp outp 0 2p
cloadn outn 0 2p
"""

# The whole channel starts from a supply ramp, as on the chip, because the DC operating point of
# the calibrating channel does not converge from ngspice's own start. vddd comes up first: with
# both supplies ramping together the run stalled a few microseconds in.
TRANSIENT = CONVERGENCE + RAMP + """vclk clock 0 pulse(0 {vddd} 5u 20n 20n 4.98u 10u)
rclk clock clk 1k
vrst reset 0 pwl(0 0 40u 0 40.02u {vddd})
rrst reset rst_n 1k
vsp sourcep 0 dc 0 sin(0 10m 1k {start})
vsn sourcen 0 dc 0 sin(0 -10m 1k {start})
rsp sourcep inp 10k
rsn sourcen inn 10k
xdut inp inn outp outn iref rext clk rst_n vdd vddd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p
.control
save v(outp) v(outn) v(inp) v(inn) v(sourcep) v(sourcen) i(vdd) v(xdut.done) {code_nodes}
stop when time = {state_at}
tran 0.5u {stop} 0 0.5u uic
wrnodev state.txt
resume
meas tran tdone when v(xdut.done)={half} rise=1
meas tran idd avg i(vdd) from={window} to={stop}
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran rest_dm avg differential from={window} to={stop}
meas tran rest_cm avg common from={window} to={stop}
{code_measures}
wrdata tone.txt v(outp)-v(outn) v(sourcep)-v(sourcen)
.endc
.end
"""

SMALL_SIGNAL = CONVERGENCE + DC_AIDS + STEADY + """.include state.spice
vsp sourcep 0 dc 0 ac 0.5
vsn sourcen 0 dc 0 ac 0.5 180
rsp sourcep inp 10k noisy=0
rsn sourcen inn 10k noisy=0
""" + CORE + """.option sparse
.control
op
print v(outp) v(outn)
noise v(outp,outn) vsp lin 721 300 7500 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all
ac dec 40 10 1meg
wrdata wide.txt v(outp)-v(outn)
ac lin 721 300 7500
wrdata band.txt v(outp)-v(outn)
.endc
.end
"""


def calibrate(env, folder):
    vddd = float(env["vddd"])
    nodes = " ".join(f"v(xdut.{node})" for node in LOGIC_LEVELS)
    measures = "\n".join(f"meas tran bit{5 - index} find v(xdut.{node}) at={TONE_START - 10e-6}"
                         for index, node in enumerate(LOGIC_LEVELS))
    deck = preamble(env, folder, "channel calibration and tone") + TRANSIENT.format(
        vdd=env["vdd"], vddd=vddd, start=TONE_START, stop=STOP, half=vddd / 2, window=STOP - TONE_PERIODS / TONE_HZ,
        state_at=TONE_START - 5e-6,
        code_nodes=nodes, code_measures=measures)
    log = run(folder, "tone", deck)
    done_at = measured(log, "tdone")
    if done_at > TONE_START:
        raise BenchError(f"done rose at {done_at * 1e6:.1f} us, after the tone started")
    code = sum((measured(log, f"bit{bit}") > vddd / 2) << bit for bit in range(6))
    data = table(folder / "tone.txt", 2)
    time, output, source = data[:, 0], data[:, 1], data[:, 3]
    try:
        thd = thd_db(time, output, TONE_HZ, TONE_PERIODS)
        gain = amplitude(time, output, TONE_HZ, TONE_PERIODS) / amplitude(time, source, TONE_HZ, TONE_PERIODS)
    except RecordError as error:
        raise BenchError(f"tone record: {error}") from None
    rest = measured(log, "rest_dm"), measured(log, "rest_cm")
    return code, done_at, thd, 20 * np.log10(gain), -measured(log, "idd"), rest


def held_code(env, code):
    """Sources for the controller's outputs after calibration: the code held, cal_en and strobe low."""
    vddd = float(env["vddd"])
    logic = [f"vcode{bit} code_lv{bit} 0 {vddd * ((code >> bit) & 1)}" for bit in range(6)]
    return "\n".join(logic + ["vcal cal_en 0 0", "vstrobe strobe 0 0"])


def output_levels(log):
    """Differential and common-mode output of the printed operating point."""
    positive, negative = measured(log, r"v\(outp\)"), measured(log, r"v\(outn\)")
    return positive - negative, (positive + negative) / 2


def check_common_mode(env, log):
    """The operating point's output common mode must be within 50 mV of vdd/2."""
    common = output_levels(log)[1]
    if abs(common - float(env["vdd"]) / 2) > 0.05:
        raise BenchError(f"the operating point has its output common mode at {common:.3f} V")


def node_sets(folder):
    """state.spice: node sets of the channel core from the transient's state before the tone."""
    try:
        lines = (folder / "state.txt").read_text().splitlines()
    except OSError as error:
        raise BenchError(f"the transient wrote no state: {error}") from None
    found = [match for match in map(CORE_NODES.match, lines) if match]
    if len(found) < 100:
        raise BenchError(f"state.txt holds {len(found)} nodes of the channel core")
    sets = [f".nodeset v(xdut.{m[1]})={m[2]}" if m[1] else f".nodeset v({m[3]})={m[4]}" for m in found]
    (folder / "state.spice").write_text("\n".join(sets) + "\n")


def small_signal(env, folder, code, rest):
    """.noise and .ac at the code found. The operating point must lie within 20 mV differential and
    50 mV common mode of the outputs' mean over the tone's last periods, so a false DC state fails."""
    node_sets(folder)
    deck = preamble(env, folder, "channel small signal at the code found") + SMALL_SIGNAL.format(
        vdd=env["vdd"], vddd=env["vddd"], logic=held_code(env, code), levels=" ".join(LOGIC_LEVELS))
    log = run(folder, "small", deck)
    differential, common = output_levels(log)
    errors = abs(differential - rest[0]), abs(common - rest[1])
    if errors[0] > 0.02 or errors[1] > 0.05:
        raise BenchError(f"the operating point's outputs ({differential:.4f} V differential, {common:.4f} V common mode) "
                         f"are not the transient's ({rest[0]:.4f} V, {rest[1]:.4f} V)")

    wide = table(folder / "wide.txt", 1)
    frequency, magnitude = wide[:, 0], np.hypot(wide[:, 1], wide[:, 2])
    reference = np.interp(np.log10(TONE_HZ), np.log10(frequency), magnitude)
    above = np.nonzero((frequency > TONE_HZ) & (magnitude < reference / np.sqrt(2)))[0]
    if not above.size:
        raise BenchError("the gain never falls 3 dB below its 1 kHz value")
    upper = above[0]
    cutoff = 10 ** np.interp(np.log(reference / np.sqrt(2)), np.log(magnitude[[upper, upper - 1]]),
                             np.log10(frequency[[upper, upper - 1]]))

    band = table(folder / "band.txt", 1)
    noise = table(folder / "noise.txt", 1)
    if not np.allclose(band[:, 0], noise[:, 0], rtol=1e-9):
        raise BenchError("the .ac and .noise grids differ")
    try:
        total = input_referred(noise[:, 0], noise[:, 1], np.hypot(band[:, 1], band[:, 2]), 300, 7500)
    except RecordError as error:
        raise BenchError(f"noise record: {error}") from None
    return 20 * np.log10(reference), cutoff / 1e3, total * 1e6, contributions(log, reference), errors


def contributions(log, gain):
    """Each element's integrated output noise, 300 Hz to 7.5 kHz, and the same over the 1 kHz gain.
    ngspice also lists each element's sources (name_flicker, name_thermal and so on), which are left out."""
    found = dict(re.findall(rf"(?m)^onoise_total_(\S+) = ({NUMBER})$", log))
    elements = [name for name in found if not any(name.startswith(other + "_") for other in found if other != name)]
    rows = sorted(((float(found[name]), name) for name in elements if float(found[name]) > 0), reverse=True)
    lines = [f"noise contributions of {len(rows)} elements, output uVrms and over the 1 kHz gain (log only):"]
    lines += [f"  {name:60s} {value * 1e6:10.4f} {value / gain * 1e6:10.4f}" for value, name in rows]
    return "\n".join(lines)


def bench_main(main, name):
    """Run a bench's main, turning a failed simulation into a message and exit code 1."""
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    env = environment()
    folder = Path(env["dir"])
    code, done_at, thd, tone_gain, idd, rest = calibrate(env, folder)
    gain, cutoff, noise, log, errors = small_signal(env, folder, code, rest)
    print(log)
    print(f"op_dm_error_mv = {errors[0] * 1e3:.3f}")
    print(f"op_cm_error_mv = {errors[1] * 1e3:.3f}")
    print(f"code = {code}")
    print(f"done_us = {done_at * 1e6:.3f}")
    print(f"tone_gain_db = {tone_gain:.4f}")
    print(f"gain_db = {gain:.4f}")
    print(f"cutoff_khz = {cutoff:.4f}")
    print(f"thd_db = {thd:.2f}")
    print(f"noise_uvrms = {noise:.4f}")
    print(f"idd_ua = {idd * 1e6:.3f}")


if __name__ == "__main__":
    bench_main(main, "channel")
