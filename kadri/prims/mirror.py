from kadri.errors import KadriError
from kadri.kits import get_kit
from kadri.prims.base import Primitive, check_name
from kadri.prims.pattern import centroid_rows, letters, parse_ratio, row_pattern, spread_row


class Mirror(Primitive):
    kind = "mirror"


def mirror(kit, dev, ratio="1:1", w=None, l=1.0, centroid=False, pattern=None, dummies=2, guard=True,
           name=None):
    """Ratioed mirror: every device shares gate and source; w is the width of one ratio step."""
    kit = get_kit(kit) if isinstance(kit, str) else kit
    kit.require_layout()
    device = kit.device(dev)
    kit.check_length(l)
    steps = parse_ratio(ratio)
    width = kit.unit_width if w is None else w
    per_step = kit.fingers_for(width)
    names = letters(len(steps))
    counts = {letter: step * per_step for letter, step in zip(names, steps)}
    notes = []
    if centroid and pattern:
        raise KadriError("a pattern sets a one-row placement; --centroid builds its own two-row placement")
    if centroid:
        rows, factor = centroid_rows(counts)
        if factor != 1:
            doubled = ":".join(str(count * factor) for count in counts.values())
            notes.append(f"ratio {ratio} has a device with an odd number of units, so every count was "
                         f"doubled to {doubled} for a point-symmetric placement")
    elif pattern:
        rows = [row_pattern(pattern, counts)]
    else:
        rows = [spread_row(counts)]
    nets = {letter: {"d": f"D{letter}", "g": "G", "s": "S"} for letter in names}
    ports = [f"D{letter}" for letter in names] + ["G", "S", device.rail]
    tag = "_".join(str(step) for step in steps) + ("_cc" if centroid else "")
    name = check_name(name or f"mirror_{device.name}_{tag}_l{l:g}".replace(".", "p"))
    return Mirror(kit, dev, l, rows, nets, ports, dummies, guard, name, notes)
