#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "cal_ctrl.sv"
TESTBENCHES = {
    "sequence": ROOT / "rtl" / "tb" / "cal_ctrl_tb.sv",
    "reset": ROOT / "rtl" / "tb" / "cal_ctrl_reset_tb.sv",
}


class BenchError(RuntimeError):
    pass


def failures(output):
    """The count of failed checks that a testbench printed.

    The output must hold exactly one line `failures = N`, one line `checks = M` with M above zero,
    and one line starting with FAIL for every failure counted."""
    lines = [line.strip() for line in output.splitlines()]
    counted = [line for line in lines if re.match(r"failures\b", line)]
    if len(counted) != 1:
        raise BenchError(f"expected one failures line, found {len(counted)}")
    match = re.fullmatch(r"failures = (\d+)", counted[0])
    if not match:
        raise BenchError(f"garbled failures line: {counted[0]!r}")

    checks = [line for line in lines if re.match(r"checks\b", line)]
    if len(checks) != 1 or not re.fullmatch(r"checks = [1-9]\d*", checks[0]):
        raise BenchError(f"no count of checks that ran, or none ran: {checks}")

    failed = int(match.group(1))
    listed = sum(line.startswith("FAIL") for line in lines)
    if listed != failed:
        raise BenchError(f"{listed} FAIL lines against failures = {failed}")
    return failed


def tool(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    return output


def run(folder, name, testbench):
    image = folder / f"{name}.vvp"
    tool(["iverilog", "-g2012", "-Wall", "-o", str(image), str(DESIGN), str(testbench)],
         folder, folder / f"{name}_compile.log")
    output = tool(["vvp", "-n", str(image)], folder, folder / f"{name}.log")
    try:
        return failures(output), [line for line in output.splitlines() if line.startswith("FAIL")]
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    total = 0
    try:
        for name, testbench in TESTBENCHES.items():
            failed, messages = run(folder, name, testbench)
            for message in messages:
                print(f"{name}: {message}")
            total += failed
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"failures = {total}")


if __name__ == "__main__":
    main()
