"""Guard ring check: one closed tap loop round every diffusion of the cell."""

import klayout.db as db

from kadri.checks.extract import CheckFailure


def check(extraction):
    loops = list(extraction.taps.each_merged())
    if not loops:
        raise CheckFailure("no tap ring found")
    if len(loops) > 1:
        raise CheckFailure(f"{len(loops)} separate tap shapes found outside the units; "
                           "one closed ring is required")
    ring = loops[0]
    holes = ring.holes()
    if holes == 0:
        box = ring.bbox()
        raise CheckFailure(f"the tap ring is not closed (no hole), bounding box "
                           f"{extraction.um(box.left):.3f} {extraction.um(box.bottom):.3f} "
                           f"{extraction.um(box.right):.3f} {extraction.um(box.top):.3f} um")
    if holes > 1:
        raise CheckFailure(f"the tap ring has {holes} holes; a closed ring has exactly one")
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    contents = extraction.diffusions + extraction.device_taps
    outside = contents.not_inside(hole)
    if not outside.is_empty():
        box = next(outside.each_merged()).bbox()
        raise CheckFailure(f"{outside.count()} diffusion(s) lie outside the ring, one at "
                           f"({extraction.um(box.center().x):.3f}, {extraction.um(box.center().y):.3f}) um")
    diffusions = extraction.diffusions.merged().count()
    line = f"1 loop, 1 hole, {diffusions} diffusions inside"
    if not extraction.device_taps.is_empty():
        line += f" with {extraction.device_taps.merged().count()} tap shapes of the bipolar units"
    return line
