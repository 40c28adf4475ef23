"""xschem symbol of a block, drawn by our code as an op-amp triangle."""

from pathlib import Path

from kadri.errors import KadriError
from kadri.views import PORTS

XSCHEM_VERSION = "3.4.7"

# triangle with its left side at x = -60 and its tip at (100, 0); xschem's y runs down
BODY = ((-60, -80, -60, 80), (-60, -80, 100, 0), (-60, 80, 100, 0))

# port: pin end, where its stub meets the body, direction, name text position
PINS = {
    "INP": ((-100, -20), (-60, -20), "in", None),
    "INN": ((-100, 20), (-60, 20), "in", None),
    "OUT": ((140, 0), (100, 0), "out", (108, -14)),
    "IBIAS": ((-100, 60), (-60, 60), "in", (-98, 46)),
    "VDD": ((0, -80), (0, -50), "inout", (4, -80)),
    "VSS": ((0, 80), (0, 50), "inout", (4, 64)),
}

# input polarity marks inside the body, beside their stubs
MARKS = (("+", (-54, -30)), ("-", (-52, 10)))

PIN_HALF = 2.5


def make(block, where, characterised=None):
    return {Path(where.views) / f"{block}.sym": symbol_text(block)}


def symbol_text(block):
    if block != "opamp2s":
        raise KadriError(f"no xschem symbol is drawn for block {block}")
    if sorted(PINS) != sorted(PORTS):
        raise KadriError(f"the symbol's pins {', '.join(sorted(PINS))} are not the ports {', '.join(PORTS)}")

    # xschem 3.4 skips lines that begin with '#' in schematics and symbols alike
    lines = [
        f"# {block} symbol written by kadri views; rebuild it rather than edit it",
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2}}",
        "G {}",
        # spice_primitive keeps xschem from writing an empty .subckt of its own
        # where no schematic of the block exists; the kit's netlist defines it.
        "K {type=subcircuit",
        f'format="@name @pinlist {block}"',
        'template="name=x1"',
        "spice_primitive=true",
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body and pin stubs
    lines += [f"L 4 {x0} {y0} {x1} {y1} {{}}" for x0, y0, x1, y1 in BODY]
    for port in PORTS:
        (x0, y0), (x1, y1), _, _ = PINS[port]
        lines.append(f"L 4 {x0} {y0} {x1} {y1} {{}}")

    # pins, in port order, which is the order of @pinlist
    for port in PORTS:
        (x, y), _, direction, _ = PINS[port]
        lines.append(f"B 5 {x - PIN_HALF} {y - PIN_HALF} {x + PIN_HALF} {y + PIN_HALF} "
                     f"{{name={port} dir={direction}}}")

    # texts
    for mark, (x, y) in MARKS:
        lines.append(f"T {{{mark}}} {x} {y} 0 0 0.4 0.4 {{}}")
    for port in PORTS:
        place = PINS[port][3]
        if place:
            lines.append(f"T {{{port}}} {place[0]} {place[1]} 0 0 0.2 0.2 {{}}")
    lines += [
        "T {@symname} -40 -6 0 0 0.25 0.25 {}",
        "T {@name} 40 -66 0 0 0.25 0.25 {}",
    ]
    return "\n".join(lines) + "\n"
