"""Dummy check: every row of a matched group ends in enough dummy units on both sides."""

from kadri.checks.extract import CheckFailure


def lines(units, axis):
    """Units in rows (axis "y": overlapping in y, ordered by x) or columns."""
    if axis == "y":
        span, order = (lambda unit: (unit.box.bottom, unit.box.top)), (lambda unit: unit.centre[0])
    else:
        span, order = (lambda unit: (unit.box.left, unit.box.right)), (lambda unit: unit.centre[1])
    grouped = []
    for unit in sorted(units, key=lambda unit: span(unit)):
        low, high = span(unit)
        if grouped and low < grouped[-1][1]:
            grouped[-1][1] = max(grouped[-1][1], high)
            grouped[-1][2].append(unit)
        else:
            grouped.append([low, high, [unit]])
    return [sorted(members, key=order) for _, _, members in grouped]


def ends(line):
    left = 0
    for unit in line:
        if not unit.is_dummy:
            break
        left += 1
    right = 0
    for unit in reversed(line):
        if not unit.is_dummy:
            break
        right += 1
    return left, right


def check(extraction, required):
    groups = extraction.groups()
    if not groups:
        raise CheckFailure("no unit found (no poly over diffusion and no bipolar emitter)")
    parts = []
    for kind, units in sorted(groups.items()):
        # A bipolar array is a square of units, so its columns are judged too.
        # MOS rows run the way the units line up, which is along y in a cell
        # turned by 90 degrees.
        if kind == "pnp":
            axes = [("row", "y"), ("column", "x")]
        elif len(lines(units, "x")) < len(lines(units, "y")):
            axes = [("row", "x")]
        else:
            axes = [("row", "y")]
        for what, axis in axes:
            counts = []
            for index, line in enumerate(lines(units, axis), start=1):
                left, right = ends(line)
                sides = ("left", "right") if axis == "y" else ("bottom", "top")
                for side, count in zip(sides, (left, right)):
                    if count < required:
                        first = line[0] if side in ("left", "bottom") else line[-1]
                        raise CheckFailure(f"{kind} {what} {index} ends in {count} of the {required} required "
                                           f"dummies at its {side} end, at {extraction.where(first)}")
                counts.append(f"{left}/{right}")
            parts.append(f"{kind} {what}s {' '.join(counts)}")
    return "; ".join(parts) + f" dummies at the ends, {required} required"
