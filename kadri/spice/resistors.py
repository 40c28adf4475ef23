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
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KadriError(f"{path}: cannot be read ({error.strerror})")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise KadriError(f"{path}: no .subckt, so it is not an extracted netlist")
    total, large = Counter(), Counter()
    for number, line in enumerate(lines, 1):
        if not line or line[0] not in "Rr":
            continue
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) < 4:
            raise KadriError(f"{where}: a resistor needs two nodes and a value: {line!r}")
        value = value_of(fields[3], where)
        nets = sorted({net_of(fields[1]), net_of(fields[2])})
        key = "-".join(nets)
        total[key] += 1
        if value > LARGE:
            large[key] += 1
    return {net: (total[net], large[net]) for net in sorted(total, key=lambda net: (-total[net], net))}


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
    args = parser.parse_args(argv)
    try:
        print(table(count(args.netlist)))
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
