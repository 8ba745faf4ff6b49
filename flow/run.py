#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"

# where the kit's OpenROAD flow scripts are installed when FLOW_HOME is not set
DEFAULT_FLOW_HOME = "/opt/orfs/flow"

PLATFORM = "ihp-sg13g2"
DESIGN = "cal_ctrl"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# a worst slack this large means that no path was timed
UNCONSTRAINED_NS = 1e6


class FlowError(RuntimeError):
    pass


def flow_home():
    home = Path(os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME)
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow scripts at {home}: set FLOW_HOME to the flow folder of ORFS")
    return home


def make(home, folder, env, *targets):
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", *targets]
    log = folder / f"make_{targets[0]}.log"
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=folder, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"{' '.join(command)} failed with exit {result.returncode}, see {log}")
    return log.read_text()


def platform_libs(home, folder, env, corner):
    name = f"{corner.upper()}_LIB_FILES"
    text = make(home, folder, env, f"print-{name}")
    found = re.search(rf"^{name}: (.*)$", text, re.M)
    if not found or not found.group(1).split():
        raise FlowError(f"the platform gives no {name}")
    return found.group(1).split()


def route_violations(report, log):
    """Violations in the detailed router's report, which must agree with the last count in its log."""
    try:
        text = Path(report).read_text()
        log_text = Path(log).read_text()
    except OSError as error:
        raise FlowError(f"detailed-route report not read: {error}") from None
    entries = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox = )", line):
            raise FlowError(f"{report}: unexpected line {line!r}")
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError(f"{log}: no violation count from the detailed router")
    if int(counts[-1]) != entries:
        raise FlowError(f"{report} lists {entries} violations, {log} ends with {counts[-1]}")
    return entries


# the deck's global density and coverage rules (its densityRules switch) are chip-level: the
# block is filled with the chip, so these are printed as density_violations and not counted
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g", "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k", "TM1.c/d", "TM2.c/d", "LBE.i",
}


def drc_violations(report):
    """Markers in the flow's KLayout DRC database of the final GDS, as (counted, density)."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"DRC report not read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{report} is not a KLayout report database with items")
    counted = density = 0
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not category or not multiplicity.isdigit():
            raise FlowError(f"{report}: an item without a category or count")
        if category in DENSITY_RULES:
            density += int(multiplicity)
        else:
            counted += int(multiplicity)
    return counted, density


def slack(text, name):
    """One worst slack printed by timing.tcl, in ns."""
    found = re.findall(rf"^{name}_ns = ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{name} slack printed {len(found)} times by the timing run")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise FlowError(f"{name} slack of {found[0]} ns: no constrained path")
    return value


def worst_slack(text):
    return min(slack(text, "setup"), slack(text, "hold"))


def timing(folder, env, libs, results, corner):
    """The log of one openroad session with only this corner's Liberty loaded."""
    env = dict(env, TIMING_LIBS=" ".join(libs), TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(FLOW / "cal_ctrl.sdc"))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{env[name]} is missing")
    log = folder / f"timing_{corner}.log"
    with log.open("w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")], cwd=folder,
                                env=env, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    return text


def main():
    home = flow_home()
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    env = dict(os.environ, FLOW_HOME=str(home))
    env.setdefault("NUM_CORES", "3")

    make(home, folder, env, "finish")
    make(home, folder, env, "drc")

    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"

    worst = {}
    for corner in CORNERS:
        text = timing(folder, env, platform_libs(home, folder, env, corner), results, corner)
        print(f"setup_{corner}_ns = {slack(text, 'setup'):.3f}")
        print(f"hold_{corner}_ns = {slack(text, 'hold'):.3f}")
        worst[corner] = worst_slack(text)

    # the detailed router's report with its log's last count, and KLayout's DRC of 6_final.gds
    route = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    drc, density = drc_violations(reports / "6_drc.lyrdb")
    print(f"route_violations = {route}")
    print(f"drc_violations = {drc}")
    print(f"density_violations = {density}")

    print(f"slack_slow_ns = {worst['slow']:.3f}")
    print(f"slack_fast_ns = {worst['fast']:.3f}")
    print(f"violations = {route + drc}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
