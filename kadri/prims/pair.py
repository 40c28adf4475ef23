from kadri.errors import KadriError
from kadri.kits import get_kit
from kadri.prims.base import Primitive, check_name
from kadri.prims.pattern import centroid_rows, row_pattern


class Pair(Primitive):
    kind = "pair"


def pair(kit, dev, w, l, fingers=None, pattern=None, dummies=2, guard=True, centroid=False, name=None):
    kit = get_kit(kit) if isinstance(kit, str) else kit
    kit.require_layout()
    device = kit.device(dev)
    kit.check_length(l)
    units = kit.fingers_for(w)
    if fingers is not None and fingers != units:
        raise KadriError(f"{fingers} fingers of the {kit.name} unit width {kit.unit_width} um "
                         f"do not make {w} um; use {units} fingers")
    counts = {"A": units, "B": units}
    notes = []
    factor = 1
    if centroid and pattern:
        raise KadriError("a pattern sets a one-row placement; --centroid builds its own two-row placement")
    if centroid:
        rows, factor = centroid_rows(counts)
        if factor != 1:
            notes.append(f"each device had an odd number of units ({units}), so both were doubled "
                         f"to {units * factor} for a point-symmetric placement")
    else:
        pattern = pattern or "ABBA"
        rows = [row_pattern(pattern, counts)]
    nets = {"A": {"d": "DA", "g": "GA", "s": "S"}, "B": {"d": "DB", "g": "GB", "s": "S"}}
    ports = ["DA", "DB", "GA", "GB", "S", device.rail]
    tag = "cc" if centroid else pattern.lower()
    drawn = units * factor * kit.unit_width
    name = check_name(name or f"pair_{device.name}_w{drawn:g}_l{l:g}_{tag}".replace(".", "p"))
    return Pair(kit, dev, l, rows, nets, ports, dummies, guard, name, notes)
