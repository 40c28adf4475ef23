"""The crossings of the specification's ranges that the locked corners leave out, as corners."""

from dataclasses import replace

from kadri.errors import KadriError
from kadri.kits.base import Corner

PROCESSES = ("tt", "ss", "sf", "fs", "ff")
COLD, HOT = -40, 125
LOW_SUPPLY = 0.9
REFERENCE_STEP = 0.2

# the kit's own words for the low and high passive corners
PASSIVE_WORDS = {"sky130": {"low": "low", "high": "high"}, "sg13g2": {"low": "bcs", "high": "wcs"}}
PASSIVE_SUFFIX = {None: "", "low": "_rclow", "high": "_rchigh"}


def family(name):
    """The family of a crossing, from its name."""
    for word in ("cold", "hot"):
        if f"_{word}_low" in name:
            return word
    if "_ref_" in name:
        return "reference"
    if name in ("ss_rclow", "ff_rchigh"):
        return "passives"
    raise KadriError(f"'{name}' is not a crossing")


def crossings(kit, ibias=5e-6, vdd=None):
    """Every crossing of the kit, in the order of the architecture's list.

    vdd is the nominal supply (default: that of the kit's tt corner); ibias is
    the reference of the design, which the reference crossings move.
    """
    words = PASSIVE_WORDS.get(kit.short)
    if words is None:
        raise KadriError(f"no passive corner words for kit {kit.name}")
    nominal = kit.corner("tt").vdd if vdd is None else vdd
    low = round(nominal * LOW_SUPPLY, 4)
    result = []
    for temp, word in ((COLD, "cold"), (HOT, "hot")):
        for process in PROCESSES:
            for passive in (None, "low", "high"):
                result.append(Corner(f"{process}_{word}_low{PASSIVE_SUFFIX[passive]}", process, low, temp,
                                     res=words.get(passive), cap=words.get(passive)))
    result.append(Corner("ss_rclow", "ss", nominal, 27, res=words["low"], cap=words["low"]))
    result.append(Corner("ff_rchigh", "ff", nominal, 27, res=words["high"], cap=words["high"]))
    scale = nominal / kit.corner("tt").vdd
    for locked, step, word in (("ss_hot", -REFERENCE_STEP, "low"), ("ff_cold", REFERENCE_STEP, "high")):
        corner = kit.corner(locked)
        result.append(replace(corner, name=f"{locked}_ref_{word}", vdd=round(corner.vdd * scale, 4),
                              params=(("ibias", round(ibias * (1 + step), 15)),)))
    return result


def crossing(kit, name, ibias=5e-6, vdd=None):
    for corner in crossings(kit, ibias, vdd):
        if corner.name == name:
            return corner
    known = ", ".join(corner.name for corner in crossings(kit, ibias, vdd))
    raise KadriError(f"unknown crossing '{name}' for kit {kit.name} (crossings: {known})")
