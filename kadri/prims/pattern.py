import re
import string
from fractions import Fraction

from kadri.errors import KadriError

LETTERS = string.ascii_uppercase


def parse_ratio(text):
    if not isinstance(text, str) or not re.fullmatch(r"\s*\d+(\s*:\s*\d+)+\s*", text):
        raise KadriError(f"ratio '{text}' is not of the form 1:1:4 (two or more whole numbers)")
    counts = [int(part) for part in text.split(":")]
    if any(count <= 0 for count in counts):
        raise KadriError(f"ratio '{text}' has a zero; every device needs at least one unit")
    if len(counts) > len(LETTERS):
        raise KadriError(f"ratio '{text}' has more devices than letters")
    return counts


def letters(count):
    return LETTERS[:count]


def row_pattern(pattern, counts):
    """Repeat a one-row pattern such as ABBA until every device has its units.

    counts maps each device letter to its number of units.
    """
    if not pattern or not pattern.isalpha() or not pattern.isupper():
        raise KadriError(f"pattern '{pattern}' must be upper-case device letters such as ABBA")
    if set(pattern) != set(counts):
        raise KadriError(
            f"pattern '{pattern}' uses letters {''.join(sorted(set(pattern)))} "
            f"but the devices are {''.join(sorted(counts))}")
    repeats = set()
    for letter, count in counts.items():
        per_pattern = pattern.count(letter)
        if count % per_pattern:
            raise KadriError(
                f"device {letter} has {count} units, which pattern '{pattern}' "
                f"({per_pattern} per repeat) cannot hold")
        repeats.add(count // per_pattern)
    if len(repeats) != 1:
        raise KadriError(f"pattern '{pattern}' does not give the devices their unit counts {counts}")
    return list(pattern * repeats.pop())


def _centre_out(length):
    """Column indices ordered from the middle of a row outwards, left first."""
    middle = (length - 1) / 2
    return sorted(range(length), key=lambda column: (abs(column - middle), column))


def spread_row(counts):
    """One row with the smallest devices in the middle."""
    row = [None] * sum(counts.values())
    positions = iter(_centre_out(len(row)))
    for letter in sorted(counts, key=lambda key: (counts[key], key)):
        for _ in range(counts[letter]):
            row[next(positions)] = letter
    return row


def centroid_rows(counts):
    """Two rows, point-symmetric about the array centre.

    Returns (rows, factor): factor is 2 when a device had an odd number of
    units and every count was doubled to make the placement possible.
    """
    factor = 2 if any(count % 2 for count in counts.values()) else 1
    half = {letter: count * factor // 2 for letter, count in counts.items()}
    lower = spread_row(half)
    upper = list(reversed(lower))
    return [lower, upper], factor


def centroids(rows):
    """Mean (column, row) of every device's units."""
    sums = {}
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            if letter is None:
                continue
            total = sums.setdefault(letter, [Fraction(0), Fraction(0), 0])
            total[0] += column
            total[1] += row_index
            total[2] += 1
    return {letter: (x / n, y / n) for letter, (x, y, n) in sums.items()}
