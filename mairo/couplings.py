"""Coupling capacitance between the nets of an extracted cell, and the largest difference between twin couplings."""

import argparse
import re
from collections import defaultdict
from pathlib import Path

# twin nets of the filter op-amp; a net not listed is its own twin
TWINS = {"inp": "inn", "o1p": "o1n", "nzp": "nzn", "outp": "outn"}

RESISTORS = {"rhigh", "rsil", "rppd"}
SUFFIX = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
PIECE = re.compile(r"(.+?)__\d+")


class CouplingError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise CouplingError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def twin(net):
    """The twin of a net, or of a resistor chain named by its two ends (o1p~sense1)."""
    pairs = {**TWINS, **{right: left for left, right in TWINS.items()}}
    return "~".join(sorted(pairs.get(end, end) for end in net.split("~")))


def read(path, cell=None):
    """Ports, capacitors (a, b, farads), resistor terminals and the nodes of every other device
    of one subcircuit of an extracted netlist. Pieces NET__N are read as NET."""
    def net(node):
        match = PIECE.fullmatch(node)
        return match[1] if match else node

    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    ports, capacitors, resistors, devices = None, [], [], set()
    inside = False
    for line_number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            if inside or ports is not None and cell is None:
                raise CouplingError(f"{path}:{line_number}: more than one subcircuit, so name the cell")
            inside = cell is None or tokens[1] == cell
            if inside:
                ports = [net(port) for port in tokens[2:]]
        elif word.startswith(".ends"):
            inside = False
        elif not inside or word.startswith("."):
            continue
        elif word[0] == "c":
            if len(tokens) < 4:
                raise CouplingError(f"{path}:{line_number}: a capacitor needs two nets and a value")
            capacitors.append((net(tokens[1]), net(tokens[2]), number(tokens[3])))
        elif word[0] == "r":
            # Magic ties each floating node to ground through 1e15 ohm
            continue
        elif word[0] in "xmdq":
            nodes = [net(token) for token in tokens[1:] if "=" not in token]
            if len(nodes) < 3:
                raise CouplingError(f"{path}:{line_number}: a device needs nodes and a model")
            if word[0] == "x" and nodes[-1].lower() in RESISTORS:
                resistors.append((nodes[0], nodes[1]))
                devices.update(nodes[2:-1])
            else:
                devices.update(nodes[:-1])
        else:
            raise CouplingError(f"{path}:{line_number}: unknown element {tokens[0]!r}")
    if ports is None:
        raise CouplingError(f"{path}: no subcircuit {cell or ''}".rstrip())
    if not capacitors:
        raise CouplingError(f"{path}: no capacitors")
    return ports, capacitors, resistors, devices


def names(ports, resistors, devices):
    """The name each node is summed under. The inner nodes of a drawn resistor chain, which touch
    resistors alone, take the chain's name, its two end nets joined by ~."""
    neighbours = defaultdict(set)
    for a, b in resistors:
        neighbours[a].add(b)
        neighbours[b].add(a)
    inner = set(neighbours) - set(ports) - devices
    named = {}
    for start in sorted(inner):
        if start in named:
            continue
        chain, ends, stack = set(), set(), [start]
        while stack:
            node = stack.pop()
            if node not in chain:
                chain.add(node)
                for other in neighbours[node]:
                    if other in inner:
                        stack.append(other)
                    else:
                        ends.add(other)
        for node in chain:
            named[node] = "~".join(sorted(ends))
    return named


def couplings(path, cell=None):
    """Coupling capacitance in farads between every two nets or chains, keyed by a sorted pair; the
    capacitance of each net to nodes that no device touches (floating metal, resistor bodies),
    which is set aside; and those nodes."""
    ports, capacitors, resistors, devices = read(path, cell)
    named = names(ports, resistors, devices)
    wired = set(ports) | devices | set(named)
    total, aside, floating = defaultdict(float), defaultdict(float), set()
    for a, b, farads in capacitors:
        first, second = named.get(a, a), named.get(b, b)
        if a in wired and b in wired:
            if first != second:
                total[tuple(sorted((first, second)))] += farads
        elif a in wired or b in wired:
            aside[first if a in wired else second] += farads
            floating.add(b if a in wired else a)
        else:
            floating.update((a, b))
    return dict(total), dict(aside), floating


def differences(total):
    """Each pair of couplings that are twins of each other, with their difference, largest first."""
    rows, seen = [], set()
    for pair, farads in total.items():
        other = tuple(sorted((twin(pair[0]), twin(pair[1]))))
        if other == pair or pair in seen:
            continue
        seen.update((pair, other))
        twin_farads = total.get(other, 0.0)
        # the p side first
        if any(name in TWINS.values() for end in pair for name in end.split("~")):
            pair, farads, other, twin_farads = other, twin_farads, pair, farads
        rows.append((abs(farads - twin_farads), pair, farads, other, twin_farads))
    return sorted(rows, reverse=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/filter_opamp.spice")
    parser.add_argument("--cell", default="filter_opamp")
    parser.add_argument("--rows", type=int, default=10, help="twin couplings printed, largest difference first")
    options = parser.parse_args(arguments)
    total, aside, floating = couplings(options.netlist, options.cell)
    rows = differences(total)
    if not rows:
        raise CouplingError(f"{options.netlist}: no coupling has a twin")
    print(f"{len(total)} coupled pairs; {len(floating)} floating nodes set aside, with "
          f"{sum(aside.values()) * 1e15:.2f} fF to the nets")
    print(f"{'coupling':<28} {'fF':>8}   {'twin':<28} {'fF':>8} {'difference':>10}")
    for difference, pair, farads, other, twin_farads in rows[:options.rows]:
        print(f"{'-'.join(pair):<28} {farads * 1e15:8.2f}   {'-'.join(other):<28} {twin_farads * 1e15:8.2f} {difference * 1e15:10.2f}")

    # totals count the floating nodes too
    def whole(net):
        return (sum(farads for pair, farads in total.items() if net in pair) + aside.get(net, 0.0)) * 1e15

    for left, right in TWINS.items():
        print(f"total {left} {whole(left):.2f} fF, {right} {whole(right):.2f} fF")
    difference, pair, _, other, _ = rows[0]
    print(f"largest_twin_difference_ff = {difference * 1e15:.2f} ({'-'.join(pair)} against {'-'.join(other)})")


if __name__ == "__main__":
    main()
