from fractions import Fraction

import pytest

from kadri import KadriError, mirror, pair
from kadri.prims.pattern import centroid_rows, centroids, parse_ratio, row_pattern, spread_row

NMOS = {"sky130": "nfet_01v8", "ihp-sg13g2": "sg13_lv_nmos"}
UNIT = {"sky130": 0.5, "ihp-sg13g2": 2.0}


def test_abba_repeats_in_order():
    assert row_pattern("ABBA", {"A": 4, "B": 4}) == list("ABBAABBA")


def test_abab_and_aabb_are_accepted():
    assert row_pattern("ABAB", {"A": 2, "B": 2}) == list("ABAB")
    assert row_pattern("AABB", {"A": 4, "B": 4}) == list("AABBAABB")


def test_ratio_1_1_4_is_doubled_and_centred():
    rows, factor = centroid_rows(dict(zip("ABC", parse_ratio("1:1:4"))))
    assert factor == 2
    flat = [letter for row in rows for letter in row]
    assert (flat.count("A"), flat.count("B"), flat.count("C")) == (2, 2, 8)
    assert len(rows) == 2 and len(rows[0]) == len(rows[1]) == 6
    middle = centroids(rows)
    assert middle["A"] == middle["B"] == middle["C"] == (2.5, 0.5)


def test_even_ratio_is_not_doubled():
    rows, factor = centroid_rows({"A": 2, "B": 2, "C": 8})
    assert factor == 1
    assert sum(len(row) for row in rows) == 12


def test_centroids_of_an_unbalanced_placement_differ():
    rows = [list("AABB"), list("AABB")]
    middle = centroids(rows)
    assert middle["A"] != middle["B"]
    assert middle["A"][0] < middle["B"][0]
    rows = [list("BBAA"), list("BBAA")]
    middle = centroids(rows)
    assert middle["A"][0] > middle["B"][0]


def test_primitives_place_the_rows_the_patterns_give(kit_name):
    dev = NMOS[kit_name]
    unit = UNIT[kit_name]
    cell = pair(kit=kit_name, dev=dev, w=4 * unit, l=1, pattern="ABBA", name="p")
    assert cell.array.rows == [row_pattern("ABBA", {"A": 4, "B": 4})]
    cell = mirror(kit=kit_name, dev=dev, ratio="1:2", w=2 * unit, name="s")
    assert cell.array.rows == [spread_row({"A": 2, "B": 4})]
    cell = mirror(kit=kit_name, dev=dev, ratio="1:1:4", centroid=True, name="c")
    assert cell.array.rows == centroid_rows({"A": 1, "B": 1, "C": 4})[0]
    assert cell.counts == {"A": 2, "B": 2, "C": 8}


def test_spread_row_keeps_small_devices_in_the_middle():
    row = spread_row({"A": 1, "B": 1, "C": 4})
    assert row[2:4] == ["A", "B"]
    assert row.count("C") == 4


@pytest.mark.parametrize("pattern, counts", [
    ("ABCA", {"A": 2, "B": 2}),       # letter C is no device
    ("AAAA", {"A": 4, "B": 4}),       # B missing
    ("abba", {"A": 2, "B": 2}),       # lower case
    ("ABBA", {"A": 3, "B": 3}),       # pattern does not fit the counts
    ("AAB", {"A": 4, "B": 4}),        # unequal repeats
    ("", {"A": 1, "B": 1}),
])
def test_pattern_that_does_not_match_the_devices_fails(pattern, counts):
    with pytest.raises(KadriError):
        row_pattern(pattern, counts)


@pytest.mark.parametrize("ratio", ["1:0:4", "0:1", "1", "1:x", "1:-1", "1;1", "", "1:1:", "1.5:1"])
def test_bad_ratio_fails(ratio):
    with pytest.raises(KadriError):
        parse_ratio(ratio)


def test_a_four_row_centroid_holds_any_even_counts():
    from kadri.prims.pattern import centroid_grid
    counts = {"A": 2, "B": 8, "C": 26}
    grid = centroid_grid(counts, 4)
    assert len(grid) == 4 and {len(row) for row in grid} == {9}
    assert {letter: sum(row.count(letter) for row in grid) for letter in counts} == counts
    middle = (Fraction(3, 2), Fraction(8, 2))
    assert all(point == (middle[1], middle[0]) for point in centroids(grid).values())
    # the smallest device sits at the centre of the array
    assert grid[1][4] == "A" and grid[2][4] == "A"


@pytest.mark.parametrize("counts, rows, message", [
    ({"A": 3, "B": 9}, 4, "odd unit count"),
    ({"A": 2, "B": 4}, 4, "do not fill 4 rows"),
    ({"A": 2, "B": 4}, 3, "even number of rows"),
])
def test_a_centroid_that_cannot_be_placed_fails(counts, rows, message):
    from kadri.prims.pattern import centroid_grid
    with pytest.raises(KadriError, match=message):
        centroid_grid(counts, rows)
