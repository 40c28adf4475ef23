"""Wiring capacitance of the op-amp's nodes, read from Magic's extracted netlist
or from an estimate in a TOML file.

Magic names every piece of a net NET__something once wire resistance is
extracted, so a capacitor is counted on the net before the double underscore.
A capacitor between two nets counts on both.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from kadri.errors import KadriError

# the nodes the sizing's loop model knows, in its order
NODES = ("tail", "n1", "out1", "cz", "OUT")
COUPLED = ("out1", "OUT")
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


def net_of(node):
    return node.split("__", 1)[0]


def value_of(text, line):
    try:
        if text[-1].lower() in SUFFIX:
            value = float(text[:-1]) * SUFFIX[text[-1].lower()]
        else:
            value = float(text)
    except (ValueError, IndexError):
        raise KadriError(f"extracted netlist: capacitor value '{text}' is not a number in: {line.strip()}")
    if not math.isfinite(value) or value < 0:
        raise KadriError(f"extracted netlist: capacitor value '{text}' is not a finite positive number")
    return value


def read(path):
    """Total capacitance per net, and per pair of nets, in farads."""
    path = Path(path)
    if not path.is_file():
        raise KadriError(f"extracted netlist {path} is not there; run signoff extract first")
    totals, pairs = {}, {}
    seen_subckt = False
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            seen_subckt = True
        if not line or line[0] not in "Cc":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise KadriError(f"extracted netlist {path}: capacitor line without a value: {line.strip()}")
        first, second = net_of(fields[1]), net_of(fields[2])
        value = value_of(fields[3], line)
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    if not seen_subckt:
        raise KadriError(f"extracted netlist {path} holds no subcircuit")
    return totals, pairs


def node_caps(path):
    """The loop model's wiring in farads: each node to ground (its total less
    its coupling to the other nodes of the model), and each coupling between
    two of them as "a-b"."""
    totals, pairs = read(path)
    missing = [node for node in NODES if node not in totals]
    if missing:
        raise KadriError(f"extracted netlist {path} has no capacitance on {', '.join(missing)}")
    caps = {node: totals[node] for node in NODES}
    for index, first in enumerate(NODES):
        for second in NODES[index + 1:]:
            value = pairs.get(tuple(sorted((first, second))), 0.0)
            if value > 0:
                caps[f"{first}-{second}"] = value
                caps[first] -= value
                caps[second] -= value
    return caps


def estimate(path):
    """The loop model's wiring in farads from the [wiring] table of a TOML file,
    in fF, keyed as the design file keys it: a node, or "a-b" between two nodes."""
    path = Path(path)
    if not path.is_file():
        raise KadriError(f"wiring file {path} is not there")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KadriError(f"wiring file {path} is not readable TOML: {error}") from None
    table = data.get("wiring")
    if not isinstance(table, dict) or not table:
        raise KadriError(f"wiring file {path} has no [wiring] table of capacitances in fF")
    caps = {}
    for key, value in table.items():
        nodes = key.split("-")
        if len(nodes) > 2 or any(node not in NODES for node in nodes) or len(set(nodes)) != len(nodes):
            raise KadriError(f"wiring file {path}: '{key}' is neither a node ({', '.join(NODES)}) "
                             f"nor two of them as \"a-b\"")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise KadriError(f"wiring file {path}: {key} = {value!r} is not a capacitance in fF")
        caps[key] = float(value) * 1e-15
    return caps


def load(path):
    """The loop model's wiring from an estimate (.toml) or an extracted netlist."""
    if Path(path).suffix == ".toml":
        return estimate(path)
    return node_caps(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadri.blocks.opamp2s.wiring",
                                     description="wiring capacitance of the op-amp's nodes from an extracted netlist")
    parser.add_argument("netlist", help="flat netlist written by signoff extract or the pex check")
    args = parser.parse_args(argv)
    try:
        totals, pairs = read(args.netlist)
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 1
    print("| net | wiring capacitance, fF |")
    print("|---|---|")
    for net, value in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"| {net} | {value * 1e15:.1f} |")
    coupling = pairs.get(tuple(sorted(COUPLED)), 0.0)
    print(f"\nout1 to OUT: {coupling * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
