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
from kadri.layout.geometry import Rect

# the nodes the sizing's loop model knows, in its order
NODES = ("tail", "n1", "out1", "cz", "OUT")
COUPLED = ("out1", "OUT")
HALO = 2.0           # um, side walls facing each other closer than this couple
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
    return split(totals, pairs)


def split(totals, pairs):
    """Each node's total less its coupling to the other nodes of the model,
    and each such coupling as "a-b"."""
    caps = {node: totals.get(node, 0.0) for node in NODES}
    for index, first in enumerate(NODES):
        for second in NODES[index + 1:]:
            value = pairs.get(tuple(sorted((first, second))), 0.0)
            if value > 0:
                caps[f"{first}-{second}"] = value
                caps[first] -= value
                caps[second] -= value
    return caps


def floorplan_shapes(layout):
    """(metal, Rect, net) of every wire the floorplan draws, in block coordinates.
    Cc's top plate is left out, because the MIM between the plates is Cc itself."""
    shapes = []
    for group in layout.block.groups.values():
        for layer, rect, net in group.array.layout.shapes:
            shapes.append((layer, rect.moved(group.x, group.y), net))
    for shape in layout.block.shapes:
        shapes.append((shape.layer, shape.rect, shape.net))
    passives = layout.kit.passive_shapes
    for x, y in layout.block.cc:
        box = layout.kit.passive_box("cap_bottom", layout.design.cc_side)
        shapes.append((passives.cap_bottom_layer, Rect(*box).moved(x, y), "cz"))
    return [item for item in shapes if not item[0].startswith("via")]


def estimate(design, kit):
    """The loop model's wiring in farads, in the form of node_caps, from the
    floorplan alone: area and perimeter of every wire to the substrate, and
    where a wire lies over another metal, the overlap to the nearest one below
    in place of the substrate, and the side-wall coupling between facing
    wires of one metal within HALO of each other."""
    import klayout.db as kdb

    from kadri.blocks.opamp2s.layout import OpampLayout

    caps = kit.wiring_caps
    if caps is None:
        raise KadriError(f"kit {kit.name} has no wiring coefficients for a floorplan estimate")
    layout = OpampLayout(design, kit)
    dbu = 0.001
    regions = {}
    for layer, rect, net in floorplan_shapes(layout):
        if layer not in caps.area:
            raise KadriError(f"the floorplan draws {layer}, for which kit {kit.name} has no coefficients")
        box = kdb.Box(round(rect.x0 / dbu), round(rect.y0 / dbu), round(rect.x1 / dbu), round(rect.y1 / dbu))
        regions.setdefault((layer, net), kdb.Region()).insert(box)
    for region in regions.values():
        region.merge()
    metals = [metal for metal in kit.routing.metals if any(layer == metal for layer, _ in regions)]
    union = {metal: kdb.Region() for metal in metals}
    for (layer, _), region in regions.items():
        union[layer] += region
    for region in union.values():
        region.merge()

    ground, pairs = {}, {}
    for (layer, net), region in regions.items():
        remaining = region.dup()
        total = 0.0
        for lower in reversed(metals[:metals.index(layer)]):
            if remaining.is_empty():
                break
            coefficient = caps.overlap[(layer, lower)]
            for (other_layer, other), under in regions.items():
                if other_layer != lower or other == net:
                    continue
                area = (remaining & under).area() * dbu * dbu
                if area:
                    key = tuple(sorted((net, other)))
                    pairs[key] = pairs.get(key, 0.0) + area * coefficient
            remaining -= union[lower]
        total += remaining.area() * dbu * dbu * caps.area[layer] + region.perimeter() * dbu * caps.perimeter[layer]
        ground[net] = ground.get(net, 0.0) + total

    # side walls: cap / (separation + offset) per um of facing edges
    for layer in metals:
        if layer not in caps.sidewall:
            continue
        coefficient, offset = caps.sidewall[layer]
        nets = [net for other, net in regions if other == layer]
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                pairs_found = regions[(layer, first)].separation_check(regions[(layer, second)],
                                                                        round(HALO / dbu))
                for pair in pairs_found.each():
                    length = min(pair.first.length(), pair.second.length()) * dbu
                    separation = pair.distance() * dbu
                    key = tuple(sorted((first, second)))
                    pairs[key] = pairs.get(key, 0.0) + length * coefficient / (separation + offset)

    totals = {net: value * 1e-18 for net, value in ground.items()}
    for (first, second), value in pairs.items():
        totals[first] = totals.get(first, 0.0) + value * 1e-18
        totals[second] = totals.get(second, 0.0) + value * 1e-18
    return split(totals, {key: value * 1e-18 for key, value in pairs.items()})


def to_toml(caps, command):
    lines = [f"# Generated by `{command}`: wiring estimate of the op-amp's nodes, fF",
             '# a node to ground, or "a-b" between two nodes', "[wiring]"]
    lines += [f'"{node}" = {value * 1e15:.1f}' for node, value in caps.items()]
    return "\n".join(lines) + "\n"


def read_table(path):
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
        return read_table(path)
    return node_caps(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadri.blocks.opamp2s.wiring",
                                     description="wiring capacitance of the op-amp's nodes from an extracted netlist, "
                                                 "or estimated from the floorplan of a design")
    parser.add_argument("netlist", nargs="?", help="flat netlist written by signoff extract or the pex check")
    parser.add_argument("--estimate", metavar="DESIGN", help="estimate from the floorplan of this design file instead")
    parser.add_argument("--kit", help="kit of the design, with --estimate")
    parser.add_argument("--toml", metavar="FILE", help="with --estimate, also write the estimate as a [wiring] table")
    args = parser.parse_args(argv)
    if (args.netlist is None) == (args.estimate is None):
        parser.error("give an extracted netlist or --estimate DESIGN, not both")
    try:
        if args.estimate:
            return _estimate(args)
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


def _estimate(args):
    from kadri.blocks.opamp2s.design import load_design
    from kadri.kits import get_kit

    if not args.kit:
        raise KadriError("--estimate needs --kit")
    kit = get_kit(args.kit)
    caps = estimate(load_design(kit, args.estimate), kit)
    print("| node | wiring estimate, fF |")
    print("|---|---|")
    for node, value in caps.items():
        print(f"| {node} | {value * 1e15:.1f} |")
    if args.toml:
        command = f"python -m kadri.blocks.opamp2s.wiring --estimate {args.estimate} --kit {args.kit}"
        Path(args.toml).write_text(to_toml(caps, command + f" --toml {args.toml}"))
        print(f"wrote {args.toml}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
