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


def centroid_grid(counts, rows):
    """rows rows (an even number), point-symmetric about the array centre.

    Every count must be even, since each unit has its image in the other half,
    and the units must fill whole rows. The smallest devices sit nearest the
    centre. Row 0 is the bottom row.
    """
    if rows < 2 or rows % 2:
        raise KadriError(f"a common-centroid array needs an even number of rows, not {rows}")
    odd = sorted(letter for letter, count in counts.items() if count % 2)
    if odd:
        raise KadriError(f"device(s) {''.join(odd)} have an odd unit count, which a {rows}-row centroid "
                         "cannot place point-symmetric")
    total = sum(counts.values())
    if total % rows:
        raise KadriError(f"{total} units do not fill {rows} rows")
    columns = total // rows
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    # the lower half, nearest the centre first; each place's image is in the upper half
    places = sorted(((row, column) for row in range(rows // 2) for column in range(columns)),
                    key=lambda place: ((place[0] - middle[0]) ** 2 + (place[1] - middle[1]) ** 2,
                                       place[0], place[1]))
    grid = [[None] * columns for _ in range(rows)]
    remaining = iter(places)
    for letter in sorted(counts, key=lambda key: (counts[key], key)):
        for _ in range(counts[letter] // 2):
            row, column = next(remaining)
            grid[row][column] = letter
            grid[rows - 1 - row][columns - 1 - column] = letter
    return grid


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


def square_centroid(counts):
    """The smallest square grid with every device point-symmetric about its centre.

    A device with an odd count must own the centre, so only one can be odd and
    the side is then odd; otherwise every count is doubled. The smallest devices
    sit nearest the centre, and spare places are left empty (None) for dummies.
    Returns (grid, factor), grid[row][column] with row 0 at the bottom.
    """
    factor = 2 if sum(count % 2 for count in counts.values()) > 1 else 1
    counts = {letter: count * factor for letter, count in counts.items()}
    odd = [letter for letter, count in counts.items() if count % 2]
    total = sum(counts.values())
    side = 1
    while side * side < total + (1 if side % 2 and not odd else 0) or (odd and side % 2 == 0):
        side += 1
    grid = [[None] * side for _ in range(side)]
    middle = (side - 1) / 2
    pairs = []
    for row in range(side):
        for column in range(side):
            image = (side - 1 - row, side - 1 - column)
            if (row, column) < image:
                distance = (row - middle) ** 2 + (column - middle) ** 2
                pairs.append((distance, row, column, image))
    pairs.sort()
    remaining = iter(pairs)
    for letter in sorted(counts, key=lambda key: (counts[key], key)):
        count = counts[letter]
        if count % 2:
            grid[side // 2][side // 2] = letter
        for _ in range(count // 2):
            _, row, column, (image_row, image_column) = next(remaining)
            grid[row][column] = letter
            grid[image_row][image_column] = letter
    return grid, factor
