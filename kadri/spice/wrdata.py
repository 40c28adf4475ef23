"""Reading the columns that ngspice's wrdata writes: an (x, y) pair for each vector."""

import math
from pathlib import Path

from kadri.errors import KadriError


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise KadriError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise KadriError(f"{what}: {text!r} is not finite")
    return value


def read_wrdata(path, vectors):
    """Rows of a wrdata file of so many vectors, each row 2 x vectors floats."""
    path = Path(path)
    if not path.is_file():
        raise KadriError(f"wave file {path} is missing")
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * vectors:
            raise KadriError(f"{path}:{index}: {len(words)} numbers where {2 * vectors} are written")
        rows.append([number(word, f"{path}:{index}") for word in words])
    if not rows:
        raise KadriError(f"wave file {path} holds no rows")
    return rows
