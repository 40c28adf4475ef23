import re
from collections import defaultdict

import pytest

from kadri import KadriError, mirror, pair

NMOS = {"sky130": "nfet_01v8", "ihp-sg13g2": "sg13_lv_nmos"}
PMOS = {"sky130": "pfet_01v8", "ihp-sg13g2": "sg13_lv_pmos"}
UNIT = {"sky130": 0.5, "ihp-sg13g2": 2.0}

# default names of a 1:2 mirror and of a two-row pair of five units a side, drawn as ten
NAMES = {
    "sky130": ("mirror_nfet_01v8_1_2_l1", "pair_nfet_01v8_w5_l1_cc", 5.0),
    "ihp-sg13g2": ("mirror_sg13_lv_nmos_1_2_l1", "pair_sg13_lv_nmos_w20_l1_cc", 20.0),
}


def _width(kit_name, units):
    return units * UNIT[kit_name]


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
    pytest.param(lambda: pair(kit="ihp-sg13g2", dev="sg13_lv_nmos", w=16, l=1, pattern="ABBA", name="a"),
                 id="ihp-sg13g2-pair-abba"),
    pytest.param(lambda: pair(kit="ihp-sg13g2", dev="sg13_lv_pmos", w=8, l=0.5, pattern="ABAB", name="b"),
                 id="ihp-sg13g2-pair-abab"),
    pytest.param(lambda: mirror(kit="ihp-sg13g2", dev="sg13_lv_nmos", ratio="1:1:4", centroid=True, name="c"),
                 id="ihp-sg13g2-mirror"),
])
def test_a_and_b_get_the_same_wiring(make):
    cell = make()
    totals = _wiring(cell)
    drains = ("DA", "DB")
    for layer in ("met1", "met2", "met3", "via1", "via2"):
        assert totals[(drains[0], layer)] == pytest.approx(totals[(drains[1], layer)], abs=1e-6)
    assert totals[("DA", "met3")] > 0


def test_unequal_wiring_would_be_seen(kit_name):
    cell = pair(kit=kit_name, dev=NMOS[kit_name], w=_width(kit_name, 8), l=1, name="e")
    layout = cell.array.layout
    layer, rect, net = next(shape for shape in layout.shapes if shape[2] == "DA" and shape[0] == "met2")
    layout.shapes.append((layer, rect, net))
    totals = _wiring(cell)
    assert totals[("DA", "met2")] != pytest.approx(totals[("DB", "met2")], abs=1e-6)


@pytest.mark.parametrize("make, letters", [
    (lambda: pair(kit="sky130", dev="nfet_01v8", w=4, l=1, pattern="ABBA", name="a"), "AB"),
    (lambda: mirror(kit="sky130", dev="pfet_01v8", ratio="1:1:4", centroid=True, name="c"), "ABC"),
    (lambda: pair(kit="sky130", dev="nfet_01v8", w=1, l=1, centroid=True, name="d"), "AB"),
    pytest.param(lambda: pair(kit="ihp-sg13g2", dev="sg13_lv_nmos", w=16, l=1, pattern="ABBA", name="a"), "AB",
                 id="ihp-sg13g2-pair"),
    pytest.param(lambda: mirror(kit="ihp-sg13g2", dev="sg13_lv_pmos", ratio="1:1:4", centroid=True, name="c"),
                 "ABC", id="ihp-sg13g2-mirror"),
    pytest.param(lambda: pair(kit="ihp-sg13g2", dev="sg13_lv_nmos", w=4, l=1, centroid=True, name="d"), "AB",
                 id="ihp-sg13g2-pair-cc"),
])
def test_device_centroids_coincide_within_a_grid_step(make, letters):
    cell = make()
    first = _centroid(cell, letters[0])
    for letter in letters[1:]:
        other = _centroid(cell, letter)
        assert abs(other[0] - first[0]) <= 0.005 and abs(other[1] - first[1]) <= 0.005


def test_aabb_centroids_do_not_coincide(kit_name):
    cell = pair(kit=kit_name, dev=NMOS[kit_name], w=_width(kit_name, 4), l=1, pattern="AABB", name="f")
    assert abs(_centroid(cell, "A")[0] - _centroid(cell, "B")[0]) > 1


def test_every_device_has_as_many_mirrored_units_as_plain_ones(kit_name):
    cell = pair(kit=kit_name, dev=NMOS[kit_name], w=_width(kit_name, 8), l=1, pattern="ABBA", name="a")
    for letter in "AB":
        units = [unit for unit in cell.array.layout.units if unit.device == letter]
        assert sum(unit.mirrored for unit in units) * 2 == len(units)


def test_shapes_sit_on_the_grid(kit_name):
    cell = mirror(kit=kit_name, dev=NMOS[kit_name], ratio="1:2", centroid=True, name="g")
    for _, rect, _ in cell.array.layout.shapes:
        for value in (rect.x0, rect.y0, rect.x1, rect.y1):
            assert abs(round(value / 0.005) * 0.005 - value) < 1e-9


def test_no_guard_is_refused(kit_name):
    with pytest.raises(KadriError, match="guard"):
        pair(kit=kit_name, dev=NMOS[kit_name], w=_width(kit_name, 2), l=1, guard=False, name="h")


def test_fingers_must_match_the_width(kit_name):
    with pytest.raises(KadriError, match="fingers"):
        pair(kit=kit_name, dev=NMOS[kit_name], w=_width(kit_name, 8), l=1, fingers=4, name="i")


@pytest.mark.parametrize("dummies", [1.5, -1, "2", True])
def test_dummy_count_must_be_a_whole_number(kit_name, dummies):
    with pytest.raises(KadriError, match="dummy count"):
        pair(kit=kit_name, dev=NMOS[kit_name], w=_width(kit_name, 4), l=1, dummies=dummies, name="j")


@pytest.mark.parametrize("width", [float("inf"), float("nan"), 1e-7, "2"])
def test_odd_widths_fail_cleanly(kit_name, width):
    with pytest.raises(KadriError, match="width"):
        pair(kit=kit_name, dev=NMOS[kit_name], w=width, l=1, name="k")


@pytest.mark.parametrize("kit_name, width", [
    ("ihp-sg13g2", 1), ("ihp-sg13g2", 3), ("ihp-sg13g2", 0.5), ("sky130", 0.75), ("sky130", 1.2)])
def test_width_off_the_unit_finger_fails(kit_name, width):
    message = (f"width {width} um is not a whole multiple of the {kit_name} unit finger width "
               f"of {UNIT[kit_name]} um")
    with pytest.raises(KadriError, match=re.escape(message)):
        pair(kit=kit_name, dev=NMOS[kit_name], w=width, l=1, name="o")
    with pytest.raises(KadriError, match=re.escape(message)):
        mirror(kit=kit_name, dev=PMOS[kit_name], ratio="1:2", w=width, name="p")


def test_pattern_with_centroid_is_refused(kit_name):
    dev = NMOS[kit_name]
    with pytest.raises(KadriError, match="pattern"):
        pair(kit=kit_name, dev=dev, w=_width(kit_name, 4), l=1, pattern="AABB", centroid=True, name="m")
    with pytest.raises(KadriError, match="pattern"):
        mirror(kit=kit_name, dev=dev, ratio="1:2", pattern="BAB", centroid=True, name="n")


def test_default_names_follow_what_is_drawn(kit_name):
    dev = NMOS[kit_name]
    mirror_name, pair_name, drawn = NAMES[kit_name]
    assert mirror(kit=kit_name, dev=dev, ratio="1 : 2").name == mirror_name
    doubled = pair(kit=kit_name, dev=dev, w=_width(kit_name, 5), l=1, centroid=True)
    assert doubled.name == pair_name
    assert doubled.widths() == {"A": drawn, "B": drawn}
    assert any("doubled" in note for note in doubled.notes)


@pytest.mark.parametrize("span", [0.9, 1.2, 10.4, 14.6, 20.5, 151.3])
@pytest.mark.parametrize("pitch", [4.0, 10.0])
def test_ring_contact_pieces_cover_both_ends_at_most_a_pitch_apart(span, pitch):
    from kadri.layout.geometry import Rect
    from kadri.prims.array import CONTACT_PIECE, _pieces

    for side, along in ((Rect(2.0, 0.0, 2.0 + span, 0.17), "x"), (Rect(0.0, 3.0, 0.17, 3.0 + span), "y")):
        pieces = _pieces(side, CONTACT_PIECE, pitch)
        starts = [piece.x0 if along == "x" else piece.y0 for piece in pieces]
        ends = [piece.x1 if along == "x" else piece.y1 for piece in pieces]
        assert starts[0] == pytest.approx(side.x0 if along == "x" else side.y0)
        assert ends[-1] == pytest.approx(side.x1 if along == "x" else side.y1, abs=0.005)
        assert all(b - a <= pitch + 1e-9 for a, b in zip(starts, starts[1:]))
        assert all(piece.width > 0 and piece.height > 0 for piece in pieces)
        if span <= 2 * CONTACT_PIECE:
            assert pieces == [side]


# track plan

BIAS_NETS = {"A": {"d": "IBIAS", "g": "IBIAS", "s": "VSS"}, "B": {"d": "tail", "g": "IBIAS", "s": "VSS"},
             "C": {"d": "OUT", "g": "IBIAS", "s": "VSS"}}


def _bias_array(sky130, **options):
    from kadri.prims.array import UnitArray
    device = next(dev for dev in sky130.devices.values() if dev.polarity == "n")
    return UnitArray(sky130, device, 1, [list("ACBC")], BIAS_NETS, **options)


def _up_tracks(array):
    """The tracks above the row, nearest the diffusion first, as (net, y0, y1)."""
    top = max(unit.diff.y1 for unit in array.layout.units)
    tracks = [(net, rect.y0, rect.y1) for layer, rect, net in array.layout.shapes
              if layer == "met3" and rect.x1 > 0 and rect.y0 > top]
    return sorted(tracks, key=lambda track: track[1])


def test_tracks_follow_the_drains_by_default(sky130):
    tracks = _up_tracks(_bias_array(sky130))
    assert [net for net, _, _ in tracks] == ["IBIAS", "OUT", "VSS"]
    assert tracks[1][1] - tracks[0][2] == pytest.approx(sky130.rules.met3_space)


def test_sources_inside_stand_between_the_drains(sky130):
    tracks = _up_tracks(_bias_array(sky130, sources_inside=True, track_space=0.8))
    assert [net for net, _, _ in tracks] == ["IBIAS", "VSS", "OUT"]
    for lower, upper in zip(tracks, tracks[1:]):
        assert upper[1] - lower[2] == pytest.approx(0.8)


def test_tracks_closer_than_the_kit_allows_are_refused(sky130):
    with pytest.raises(KadriError, match="third-metal spacing"):
        _bias_array(sky130, track_space=sky130.rules.met3_space - 0.01)
