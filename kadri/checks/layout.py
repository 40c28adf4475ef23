"""The three layout checks of a matched group, run on one cell of a GDS."""

from kadri.checks import centroid, dummies, ring
from kadri.checks.extract import CheckFailure, extract

CHECKS = ("centroid", "dummies", "ring")


def run(kit, path, cell=None, required_dummies=1, only=CHECKS, out=print):
    """Print one line per check, then raise CheckFailure if any check found a broken rule."""
    unknown = [name for name in only if name not in CHECKS]
    if unknown or not only:
        raise CheckFailure(f"unknown check '{','.join(unknown)}' (checks: {', '.join(CHECKS)})")
    extraction = extract(kit, path, cell)
    tolerance_nm = kit.rules.grid * 1000
    failed = []
    for name in only:
        try:
            if name == "centroid":
                line = centroid.check(extraction, tolerance_nm)
            elif name == "dummies":
                line = dummies.check(extraction, required_dummies)
            else:
                line = ring.check(extraction)
        except CheckFailure as failure:
            failed.append(name)
            line = f"FAIL {failure}"
        out(f"{extraction.cell} {name}: {line}")
    if failed:
        raise CheckFailure(f"{extraction.cell}: {' and '.join(failed)} failed")
    return extraction
