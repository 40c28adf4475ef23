from collections import defaultdict

import pytest

from kadri import KadriError, mirror, pair


def _wiring(cell):
    """Drawn area per (net, layer); equal area on equal widths means equal length."""
    totals = defaultdict(float)
    for layer, rect, net in cell.array.layout.shapes:
        totals[(net, layer)] += rect.width * rect.height
    return totals


def _centroid(cell, letter):
    points = cell.array.placement()[letter]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


@pytest.mark.parametrize("make", [
    lambda: pair(kit="sky130", dev="nfet_01v8", w=4, l=1, pattern="ABBA", name="a"),
    lambda: pair(kit="sky130", dev="pfet_01v8", w=2, l=0.5, pattern="ABAB", name="b"),
    lambda: mirror(kit="sky130", dev="nfet_01v8", ratio="1:1:4", centroid=True, name="c"),
])
def test_a_and_b_get_the_same_wiring(make):
    cell = make()
    totals = _wiring(cell)
    drains = ("DA", "DB")
    for layer in ("met1", "met2", "met3", "via1", "via2"):
        assert totals[(drains[0], layer)] == pytest.approx(totals[(drains[1], layer)], abs=1e-6)
    assert totals[("DA", "met3")] > 0


def test_unequal_wiring_would_be_seen():
    cell = pair(kit="sky130", dev="nfet_01v8", w=4, l=1, name="e")
    layout = cell.array.layout
    layer, rect, net = next(shape for shape in layout.shapes if shape[2] == "DA" and shape[0] == "met2")
    layout.shapes.append((layer, rect, net))
    totals = _wiring(cell)
    assert totals[("DA", "met2")] != pytest.approx(totals[("DB", "met2")], abs=1e-6)


@pytest.mark.parametrize("make, letters", [
    (lambda: pair(kit="sky130", dev="nfet_01v8", w=4, l=1, pattern="ABBA", name="a"), "AB"),
    (lambda: mirror(kit="sky130", dev="pfet_01v8", ratio="1:1:4", centroid=True, name="c"), "ABC"),
    (lambda: pair(kit="sky130", dev="nfet_01v8", w=1, l=1, centroid=True, name="d"), "AB"),
])
def test_device_centroids_coincide_within_a_grid_step(make, letters):
    cell = make()
    first = _centroid(cell, letters[0])
    for letter in letters[1:]:
        other = _centroid(cell, letter)
        assert abs(other[0] - first[0]) <= 0.005 and abs(other[1] - first[1]) <= 0.005


def test_aabb_centroids_do_not_coincide():
    cell = pair(kit="sky130", dev="nfet_01v8", w=2, l=1, pattern="AABB", name="f")
    assert abs(_centroid(cell, "A")[0] - _centroid(cell, "B")[0]) > 1


def test_every_device_has_as_many_mirrored_units_as_plain_ones():
    cell = pair(kit="sky130", dev="nfet_01v8", w=4, l=1, pattern="ABBA", name="a")
    for letter in "AB":
        units = [unit for unit in cell.array.layout.units if unit.device == letter]
        assert sum(unit.mirrored for unit in units) * 2 == len(units)


def test_shapes_sit_on_the_grid():
    cell = mirror(kit="sky130", dev="nfet_01v8", ratio="1:2", centroid=True, name="g")
    for _, rect, _ in cell.array.layout.shapes:
        for value in (rect.x0, rect.y0, rect.x1, rect.y1):
            assert abs(round(value / 0.005) * 0.005 - value) < 1e-9


def test_no_guard_is_refused():
    with pytest.raises(KadriError, match="guard"):
        pair(kit="sky130", dev="nfet_01v8", w=1, l=1, guard=False, name="h")


def test_fingers_must_match_the_width():
    with pytest.raises(KadriError, match="fingers"):
        pair(kit="sky130", dev="nfet_01v8", w=4, l=1, fingers=4, name="i")


@pytest.mark.parametrize("dummies", [1.5, -1, "2", True])
def test_dummy_count_must_be_a_whole_number(dummies):
    with pytest.raises(KadriError, match="dummy count"):
        pair(kit="sky130", dev="nfet_01v8", w=2, l=1, dummies=dummies, name="j")


@pytest.mark.parametrize("width", [float("inf"), float("nan"), 1e-7, "2"])
def test_odd_widths_fail_cleanly(width):
    with pytest.raises(KadriError, match="width"):
        pair(kit="sky130", dev="nfet_01v8", w=width, l=1, name="k")


def test_pattern_with_centroid_is_refused():
    with pytest.raises(KadriError, match="pattern"):
        pair(kit="sky130", dev="nfet_01v8", w=2, l=1, pattern="AABB", centroid=True, name="m")
    with pytest.raises(KadriError, match="pattern"):
        mirror(kit="sky130", dev="nfet_01v8", ratio="1:2", pattern="BAB", centroid=True, name="n")


def test_default_names_follow_what_is_drawn():
    assert mirror(kit="sky130", dev="nfet_01v8", ratio="1 : 2").name == "mirror_nfet_01v8_1_2_l1"
    doubled = pair(kit="sky130", dev="nfet_01v8", w=2.5, l=1, centroid=True)
    assert doubled.name == "pair_nfet_01v8_w5_l1_cc"
    assert doubled.widths() == {"A": 5.0, "B": 5.0}
    assert any("doubled" in note for note in doubled.notes)
