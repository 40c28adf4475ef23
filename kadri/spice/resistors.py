"""Resistor count per net of an extracted netlist."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from kadri.errors import KadriError

LARGE = 1e6     # ohm; a resistor above this is counted apart
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6}


def net_of(node):
    """Magic names the pieces of a net NET__PIECE; the port itself is NET."""
    return node.split("__", 1)[0]


def value_of(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmu]?)(?:ohm)?", text.lower())
    if not match:
        raise KadriError(f"{where}: resistor value {text!r} is not a number")
    return float(match[1]) * SUFFIX[match[2]]


def count(path):
    """Per net: (resistors, resistors above LARGE). A resistor between two nets
    is counted under 'NET1-NET2'."""
    resistors, _ = _parse(path)
    total, large = Counter(), Counter()
    for a, b, value in resistors:
        key = "-".join(sorted({net_of(a), net_of(b)}))
        total[key] += 1
        if value > LARGE:
            large[key] += 1
    return {net: (total[net], large[net]) for net in sorted(total, key=lambda net: (-total[net], net))}


def _parse(path):
    """Resistors (node, node, ohm) and every node a device or resistor touches."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KadriError(f"{path}: cannot be read ({error.strerror})")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise KadriError(f"{path}: no .subckt, so it is not an extracted netlist")
    resistors, nodes = [], set()
    for number, line in enumerate(lines, 1):
        if not line or line[0] not in "RrXx":
            continue
        where = f"{path}:{number}"
        fields = line.split()
        if line[0] in "Rr":
            if len(fields) < 4:
                raise KadriError(f"{where}: a resistor needs two nodes and a value: {line!r}")
            resistors.append((fields[1], fields[2], value_of(fields[3], where)))
            nodes.update(fields[1:3])
        else:
            # nodes run up to the model name, the last field without '='
            plain = [field for field in fields[1:] if "=" not in field]
            if len(plain) < 2:
                raise KadriError(f"{where}: a device needs nodes and a model: {line!r}")
            nodes.update(plain[:-1])
    return resistors, nodes


def split_without_large(path, above=LARGE):
    """Nets whose pieces no longer hang together once every resistor above
    the given value is dropped, with their piece count; empty when the large
    resistors are parallel paths only."""
    resistors, nodes = _parse(path)
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, value in resistors:
        if value <= above:
            parent[root(a)] = root(b)
    pieces = {}
    for node in nodes:
        pieces.setdefault(net_of(node), set()).add(root(node))
    return {net: len(roots) for net, roots in sorted(pieces.items()) if len(roots) > 1}


def table(counts):
    lines = ["net       resistors  above_1_Mohm"]
    for net, (resistors, above) in counts.items():
        lines.append(f"{net:<9} {resistors:>9}  {above:>12}")
    lines.append(f"{'all':<9} {sum(c[0] for c in counts.values()):>9}  {sum(c[1] for c in counts.values()):>12}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadri.spice.resistors",
                                     description="resistor count per net of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--split", action="store_true",
                        help="also list the nets that fall apart without the resistors above 1 Mohm")
    args = parser.parse_args(argv)
    try:
        print(table(count(args.netlist)))
        if args.split:
            split = split_without_large(args.netlist)
            if split:
                for net, pieces in split.items():
                    print(f"{net} falls into {pieces} pieces without the resistors above 1 Mohm")
                return 1
            print("every net hangs together without the resistors above 1 Mohm")
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
