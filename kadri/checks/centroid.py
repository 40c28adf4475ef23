"""Centroid check: every device of a matched group is centred on the same point."""

import math
from fractions import Fraction
from itertools import combinations

from kadri.checks.extract import CheckFailure


def _ports(extraction):
    """Every port is one net, on a net of its own, reaching a unit."""
    for label, where in extraction.stray_labels:
        raise CheckFailure(f"label {label} at {where} is on no metal of its layer, so it names no net")
    for label, nets in sorted(extraction.label_nets.items()):
        if len(nets) > 1:
            raise CheckFailure(f"port {label} is on {len(nets)} nets that are not connected")
    for net, labels in extraction.names.items():
        if len(labels) > 1:
            raise CheckFailure(f"ports {' and '.join(sorted(labels))} are one net")
    reached = {net for unit in extraction.units for net in unit.nets.values()}
    for label, nets in sorted(extraction.label_nets.items()):
        if not nets & reached:
            raise CheckFailure(f"port {label} reaches no unit")


def devices(extraction, kind, units):
    """Active units of one kind, sorted into devices by their drain or emitter nets."""
    active = [unit for unit in units if not unit.is_dummy]
    for unit in active:
        for terminal, net in unit.nets.items():
            if extraction.net_name(net) is None:
                hint = ""
                if extraction.inner_labels:
                    hint = (f" ({extraction.inner_labels} labels inside subcells are not read; "
                            "judge the cell that holds them with --cell)")
                raise CheckFailure(f"the {kind} unit at {extraction.where(unit)} has terminal {terminal} "
                                   f"on a net that reaches no port{hint}")
    if not active:
        raise CheckFailure(f"every {kind} unit is a dummy; a matched group needs two devices")
    keys = [frozenset(unit.nets[terminal] for terminal in unit.identity) for unit in active]
    common = frozenset.intersection(*keys)
    found = {}
    for unit, key in zip(active, keys):
        found.setdefault(key - common or key, []).append(unit)
    named = {}
    for key, members in found.items():
        name = "+".join(sorted(extraction.net_name(net) for net in key))
        named[name] = members
    return dict(sorted(named.items()))


def centre(units):
    area = sum(unit.area for unit in units)
    x = sum(unit.centre[0] * unit.area for unit in units) / area
    y = sum(unit.centre[1] * unit.area for unit in units) / area
    return x, y


def check(extraction, tolerance_nm):
    groups = extraction.groups()
    if not groups:
        raise CheckFailure("no unit found (no poly over diffusion and no bipolar emitter)")
    _ports(extraction)
    limit = Fraction(tolerance_nm) / Fraction(str(extraction.dbu * 1000))
    parts = []
    for kind, units in sorted(groups.items()):
        found = devices(extraction, kind, units)
        if len(found) < 2:
            names = ", ".join(found) or "none"
            raise CheckFailure(f"the {kind} group has {len(found)} device ({names}); "
                               "a matched group needs two or more")
        centres = {name: centre(members) for name, members in found.items()}
        worst = Fraction(0)
        worst_pair = None
        for a, b in combinations(centres, 2):
            dx = centres[a][0] - centres[b][0]
            dy = centres[a][1] - centres[b][1]
            distance = dx * dx + dy * dy
            if worst_pair is None or distance > worst:
                worst, worst_pair = distance, (a, b)
        nm = math.sqrt(worst) * extraction.dbu * 1000
        if worst > limit * limit:
            raise CheckFailure(f"{kind} device {worst_pair[1]} is centred {nm:.1f} nm from {worst_pair[0]} "
                               f"(limit {tolerance_nm:g} nm)")
        counts = ", ".join(f"{name} {len(members)}" for name, members in found.items())
        parts.append(f"{kind} devices {counts} units, worst distance {nm:.1f} nm "
                     f"({worst_pair[0]} to {worst_pair[1]})")
    return "; ".join(parts) + f", limit {tolerance_nm:g} nm"
