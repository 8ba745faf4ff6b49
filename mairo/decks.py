"""Running the project's own ngspice decks from a command bench under signoff."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from .spectrum import RecordError

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PLACEHOLDER = re.compile(r"\{([a-z_][a-z0-9_]*)\}")

BLOCKS = ["lna.spice", "filter.spice", "cal.spice"]
LOGIC_LEVELS = ["code_lv5", "code_lv4", "code_lv3", "code_lv2", "code_lv1", "code_lv0"]


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "vddd", "corner")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: this bench runs under signoff") from None


def fill(deck, **values):
    """A deck of benches/ with its {name} fields filled. Any other braces are the deck's own
    parameter expressions and are left to ngspice; a value without a field is an error."""
    text = (ROOT / "benches" / deck).read_text()
    unused = set(values) - set(PLACEHOLDER.findall(text))
    if unused:
        raise BenchError(f"{deck} has no field for {sorted(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values.get(match[1], match[0])), text)


def replaced(path, data, mode=None):
    """Write path whole under a name of its own, then rename it into place. A bench's threads
    write the same copies into the run folder while their ngspice runs read them, and a rename
    never shows a reader a file half written."""
    part = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    part.write_bytes(data)
    if mode is not None:
        os.chmod(part, mode)
    os.replace(part, path)
    return path


def own_copy(folder, name):
    """A block file with the controller's image linked here, because ngspice lowers the case of sim_args."""
    text = (ROOT / "spice" / name).read_text().replace("$ROOT/build/cal_ctrl.vvp", "cal_ctrl.vvp")
    return replaced(folder / name, text.encode())


def includes(env, folder, blocks=BLOCKS, channel=True):
    """Include lines for the models, signoff's cells and the project's upper levels."""
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in blocks]
    if channel:
        vvp = ROOT / "build" / "cal_ctrl.vvp"
        if not vvp.exists():
            raise BenchError(f"{vvp} is missing: run make build first")
        replaced(folder / "cal_ctrl.vvp", vvp.read_bytes(), vvp.stat().st_mode)
        lines += [f".include {own_copy(folder, name)}" for name in ("cal_ctrl.spice", "channel.spice")]
    return "\n".join(lines)


def run(folder, name, deck):
    """Run a deck. An operating point that only ngspice's transient continuation found fails it.
    The bench's own time limit in its configuration stops a run that hangs."""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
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


def code_bits(env, code):
    """Fields bit5 to bit0 of a held code, as logic levels."""
    vddd = float(env["vddd"])
    return {f"bit{bit}": vddd * ((code >> bit) & 1) for bit in range(6)}


def found_code(log, vddd):
    return sum((measured(log, f"bit{bit}") > vddd / 2) << bit for bit in range(6))


def output_levels(log):
    """Differential and common-mode output of the printed operating point."""
    positive, negative = measured(log, r"v\(outp\)"), measured(log, r"v\(outn\)")
    return positive - negative, (positive + negative) / 2


def check_common_mode(env, log):
    """The operating point's output common mode must be within 50 mV of vdd/2."""
    common = output_levels(log)[1]
    if abs(common - float(env["vdd"]) / 2) > 0.05:
        raise BenchError(f"the operating point has its output common mode at {common:.3f} V")


def check_operating_point(log, rest):
    """The operating point's outputs must lie within 20 mV differential and 50 mV common mode of the
    transient's, so a false DC state fails. Returns both errors in volts."""
    differential, common = output_levels(log)
    errors = abs(differential - rest[0]), abs(common - rest[1])
    if errors[0] > 0.02 or errors[1] > 0.05:
        raise BenchError(f"the operating point's outputs ({differential:.4f} V differential, {common:.4f} V common mode) "
                         f"are not the transient's ({rest[0]:.4f} V, {rest[1]:.4f} V)")
    return errors


# The calibrated channel's state, written by a transient with wrnodev, serves as node sets,
# because the DC aids alone left Newton's iteration dependent on the code. Only the nodes of
# the channel core and its pins are kept, renamed for the core alone.
CORE_NODES = re.compile(r"^\.ic v\(xdut\.xcore\.(\S+)\) = (\S+)$|^\.ic v\((outp|outn|inp|inn|iref|rext)\) = (\S+)$")

# Node sets alone still let the DC solution at ss fall into a second state, with the input
# amplifier's summing nodes and outputs near 0.17 V, vcm near 1.2 V and the filter's outputs near
# 0.64 V. Each output of the input amplifier and vcm are therefore pinned at DC to their transient
# values through 1e24 H inductors, which are open at every frequency analysed. The pins must carry
# no more than 1 nA.
PINS = """
lpinp xdut.lna_outp lna_restp 1e24
vpinp lna_restp 0 {lna_outp}
lpinn xdut.lna_outn lna_restn 1e24
vpinn lna_restn 0 {lna_outn}
lpinvcm xdut.vcm vcm_rest 1e24
vpinvcm vcm_rest 0 {vcm}
"""
PINNED = ("lna_outp", "lna_outn", "vcm")
PIN_LIMIT = 1e-9


def node_sets(folder, state="state.txt"):
    """state.spice: node sets of the channel core from a transient's state, and the DC pins."""
    try:
        lines = (folder / state).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"the transient wrote no state: {error}") from None
    found = [match for match in map(CORE_NODES.match, lines) if match]
    if len(found) < 100:
        raise BenchError(f"{state} holds {len(found)} nodes of the channel core")
    values = {m[1]: m[2] for m in found if m[1]}
    missing = [name for name in PINNED if name not in values]
    if missing:
        raise BenchError(f"{state} holds no {', '.join(missing)}")
    sets = [f".nodeset v(xdut.{m[1]})={m[2]}" if m[1] else f".nodeset v({m[3]})={m[4]}" for m in found]
    pins = PINS.format(**{name: values[name] for name in PINNED})
    (folder / "state.spice").write_text("\n".join(sets) + "\n" + pins)


def check_pins(log):
    """The pins of node_sets() must carry no more than 1 nA at the operating point."""
    for name in ("vpinp", "vpinn", "vpinvcm"):
        current = measured(log, rf"i\({name}\)")
        if abs(current) > PIN_LIMIT:
            raise BenchError(f"the DC pin {name} carries {current:.3g} A, so the pinned state is no solution")


def bench_main(main, name):
    """Run a bench's main, turning a failed simulation into a message and exit code 1."""
    try:
        main()
    except (BenchError, RecordError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
