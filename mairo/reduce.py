#!/usr/bin/env python3
"""Parallel MOS fingers of an extracted cell merged into one device each, for simulation.

Magic writes every finger as a device of its own, so an extracted pair of 40 fingers costs the
simulator 40 model evaluations where the schematic costs one. Fingers with the same model,
gate, bulk, length and width per finger and the same two channel nodes (drain and source in
either order) become one device with m equal to their count, each copy carrying the mean of the
fingers' diffusion area and perimeter at each node, so the sums are kept. The kit scales
threshold and mobility mismatch with m·w·l, so a merged device has the fingers' mismatch in
distribution. Its 3 nm width and length draws are shared by the copies, which against fingers
of 0.4 um and more is a small part of the whole. Dummies with all four terminals on one net
carry no current and load no other node, so they are dropped. A finger whose source area is
zero takes the kit's own area formula in place of the extracted one and is left as it is. Every
capacitor, resistor and node of the extraction is kept."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

from mairo.couplings import CouplingError
from mairo.couplings import number as spice_number

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
DIFFUSION = ("ad", "as", "pd", "ps")
# a finger with drain and source the other way round puts its source diffusion on the drain node
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ReduceError(RuntimeError):
    pass


def number(text):
    try:
        return spice_number(text)
    except CouplingError as error:
        raise ReduceError(str(error)) from None


def device(line):
    """One extracted MOS line as a dict, or None for any other line."""
    match = MOS.match(line)
    if not match:
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    parameters = OrderedDict(PARAMETER.findall(rest))
    if PARAMETER.sub("", rest).strip():
        raise ReduceError(f"unread text in {line!r}")
    for required in ("w", "l", *DIFFUSION):
        if required not in parameters:
            raise ReduceError(f"{name} has no {required}")
    if "m" in parameters and number(parameters["m"]) != 1:
        raise ReduceError(f"{name} has m={parameters['m']}, which this merge does not handle")
    fingers = int(number(parameters.pop("ng", "1")))
    return {"line": line, "name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
            "ng": fingers, "parameters": parameters}


def group_key(mos):
    others = tuple((key, value) for key, value in mos["parameters"].items() if key not in ("w", *DIFFUSION))
    per_finger = round(number(mos["parameters"]["w"]) / mos["ng"] * 1e9)
    return (mos["model"], mos["g"], mos["b"], frozenset((mos["d"], mos["s"])), per_finger, others)


def merged(fingers):
    """One device line for fingers that share their key."""
    first = fingers[0]
    if len(fingers) == 1:
        return first["line"]
    drain, source = first["d"], first["s"]
    total = {key: 0.0 for key in DIFFUSION}
    width = 0.0
    count = 0
    for finger in fingers:
        for key in DIFFUSION:
            total[key if finger["d"] == drain else SWAPPED[key]] += number(finger["parameters"][key])
        width += number(finger["parameters"]["w"])
        count += finger["ng"]
    parameters = OrderedDict(first["parameters"])
    parameters["w"] = f"{width / count:.6g}"
    parameters["m"] = str(count)
    for key in DIFFUSION:
        parameters[key] = f"{total[key] / count:.6g}"
    text = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{first['name']} {drain} {first['g']} {source} {first['b']} {first['model']} {text}"


def reduce(lines):
    """The netlist's lines with parallel fingers merged and shorted dummies dropped, and a count.
    A merged device takes the place of its first finger, so the order of the rest is kept."""
    parsed = [device(line) for line in lines]
    groups = OrderedDict()
    dropped = 0
    kept_alone = 0
    for index, mos in enumerate(parsed):
        if mos is None:
            continue
        if len({mos["d"], mos["g"], mos["s"], mos["b"]}) == 1:
            parsed[index] = "drop"
            dropped += 1
        elif number(mos["parameters"]["as"]) <= 1e-50:
            parsed[index] = "alone"
            kept_alone += 1
        else:
            groups.setdefault(group_key(mos), []).append(index)
    first = {indices[0]: [parsed[i] for i in indices] for indices in groups.values()}
    out = []
    for index, line in enumerate(lines):
        if parsed[index] is None or parsed[index] == "alone":
            out.append(line)
        elif index in first:
            out.append(merged(first[index]))
    return out, dropped, kept_alone


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    try:
        lines = arguments.netlist.read_text().splitlines()
    except OSError as error:
        sys.exit(f"reduce: {error}")
    try:
        out, dropped, alone = reduce(lines)
    except ReduceError as error:
        sys.exit(f"reduce: {arguments.netlist}: {error}")
    before = sum(MOS.match(line) is not None for line in lines)
    after = sum(MOS.match(line) is not None for line in out)
    header = (f"* generated by mairo/reduce.py from {arguments.netlist.name}: {before} MOS devices, "
              f"{after} after merging parallel fingers, {dropped} shorted dummies dropped, "
              f"{alone} fingers with no source area left alone")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join([header] + out) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main()
