import re
from fractions import Fraction

import klayout.db as db
import pytest

from gds_edit import Gds, run_checks
from gds_layers_sg13g2 import ACTIV
from kadri import bjt_array
from kadri.kits import get_kit
from kadri.layout.magic import complaints
from kadri.prims.pattern import square_centroid
from kadri_cli import run_kadri

KITS = {"sky130": "pnp_05v5", "ihp-sg13g2": "pnpMPA"}
# centre of the 1:8 array with one dummy ring, two pitches from the first unit's centre
CENTRES = {"sky130": (16.23, 16.23), "ihp-sg13g2": (13.65, 10.40)}


def _centres(grid):
    found = {}
    for row, letters in enumerate(grid):
        for column, letter in enumerate(letters):
            if letter:
                found.setdefault(letter, []).append((row, column))
    return {letter: (Fraction(sum(r for r, _ in places), len(places)), Fraction(sum(c for _, c in places), len(places)))
            for letter, places in found.items()}


@pytest.mark.parametrize("kit", KITS)
def test_ratio_1_8_is_three_by_three_with_a_in_the_centre(kit):
    cell = bjt_array(kit=kit, dev=KITS[kit], ratio="1:8", name="b18")
    assert cell.core == [list("BBB"), list("BAB"), list("BBB")]
    assert cell.notes == []
    assert len(cell.grid) == 5
    assert all(letter is None for letter in cell.grid[0] + cell.grid[4])
    assert all(row[0] is None and row[4] is None for row in cell.grid)
    assert cell.counts == {"A": 1, "B": 8}
    placement = cell.placement()
    x, y = CENTRES[kit]
    assert placement["A"] == [(x, y)]
    assert sum(point[0] for point in placement["B"]) / 8 == pytest.approx(x)
    assert sum(point[1] for point in placement["B"]) / 8 == pytest.approx(y)
    assert len(placement["dummy"]) == 16


@pytest.mark.parametrize("counts", [
    {"A": 1, "B": 8}, {"A": 1, "B": 1}, {"A": 1, "B": 3}, {"A": 1, "B": 4}, {"A": 2, "B": 3},
    {"A": 1, "B": 24}, {"A": 1, "B": 2, "C": 4}, {"A": 1, "B": 1, "C": 1, "D": 1}, {"A": 4, "B": 4}])
def test_every_placement_is_point_symmetric(counts):
    grid, factor = square_centroid(counts)
    side = len(grid)
    assert all(len(row) == side for row in grid)
    for row in range(side):
        for column in range(side):
            assert grid[row][column] == grid[side - 1 - row][side - 1 - column]
    placed = {letter: sum(row.count(letter) for row in grid) for letter in counts}
    assert placed == {letter: count * factor for letter, count in counts.items()}
    middle = Fraction(side - 1, 2)
    assert set(_centres(grid).values()) == {(middle, middle)}
    # no smaller square would hold them
    odd = any(count % 2 for count in placed.values())
    total = sum(placed.values())
    for smaller in range(1, side):
        room = smaller * smaller - (1 if smaller % 2 and not odd else 0)
        assert room < total or (odd and smaller % 2 == 0)


@pytest.mark.parametrize("kit", KITS)
def test_two_odd_devices_are_doubled_and_said_so(kit):
    cell = bjt_array(kit=kit, dev=KITS[kit], ratio="1:3", name="b13")
    assert cell.counts == {"A": 2, "B": 6}
    assert any("doubled to 2:6" in note for note in cell.notes)
    assert any("spare" in note for note in cell.notes)


def test_sky130_netlist_has_one_instance_per_unit():
    text = bjt_array(kit="sky130", dev="pnp_05v5", ratio="1:8", name="b18").netlist()
    lines = text.splitlines()
    assert ".subckt b18 EA EB B C" in lines
    units = [line for line in lines if line.startswith("X")]
    assert len(units) == 9
    assert sum(line.split()[3] == "EA" for line in units) == 1
    assert all(line.split()[1:3] == ["C", "B"] and line.endswith("sky130_fd_pr__pnp_05v5_W3p40L3p40")
               for line in units)
    assert " m=" not in text


def test_sg13g2_netlist_sizes_every_unit_and_lists_the_dummies():
    """LVS keeps a dummy whose emitter is on the base, so the schematic holds it too."""
    text = bjt_array(kit="ihp-sg13g2", dev="pnpMPA", ratio="1:8", name="b18").netlist()
    lines = text.splitlines()
    assert ".subckt b18 EA EB B C" in lines
    units = [line.split() for line in lines if line.startswith("X")]
    assert len(units) == 25
    assert all(unit[1:3] == ["C", "B"] and unit[4:] == ["pnpMPA", "a=1.4p", "p=5.4u"] for unit in units)
    emitters = [unit[3] for unit in units]
    assert (emitters.count("EA"), emitters.count("EB"), emitters.count("B")) == (1, 8, 16)
    assert all(unit[0].startswith("XDUMMY_") for unit in units if unit[3] == "B")
    assert " m=" not in text


@pytest.mark.parametrize("kit", KITS)
def test_every_active_unit_is_wired_and_every_dummy_as_its_kit_asks(kit):
    cell = bjt_array(kit=kit, dev=KITS[kit], ratio="1:8", name="b18")
    pitch_x, pitch_y = cell.device.pitch
    via1 = [(rect, net) for layer, rect, net in cell.shapes if layer == "via1"]
    # an emitter via1 on each of the nine active units, and a base via1 on every unit that is wired
    assert sum(net == "EA" for _, net in via1) == 1
    assert sum(net == "EB" for _, net in via1) == 8
    assert sum(net == "B" for _, net in via1) == (25 if cell.device.dummies_on_base else 9)
    for rect, net in via1:
        column, row = int(rect.cx // pitch_x), int(rect.cy // pitch_y)
        if cell.grid[row][column] is None:
            assert net == "B" and cell.device.dummies_on_base


def test_sg13g2_draws_in_its_own_layers():
    cell = bjt_array(kit="ihp-sg13g2", dev="pnpMPA", ratio="1:8", name="b18")
    text = cell.tcl()
    assert "locali" not in text and "viali" not in text
    assert "magic::gencell sg13g2::pnpMPA kadri_proto w 2.0 l 0.7 vias 0" in text
    assert "paint psubdiffcont" in text
    # the generator's cell box sits 1.51 um inside the unit box in both directions
    assert "box values 1.510um 1.510um 1.510um 1.510um; getcell $unit 0; identify XDUMMY_0_0" in text


@pytest.mark.parametrize("change, message", [
    (["--ratio", "1:0"], "zero"),
    (["--ratio", "1:x8"], "not of the form"),
    (["--ratio", "1:1:1:1:1"], "at most 4"),
    (["--dev", "npn_05v5"], "no bipolar device"),
    (["--kit", "nokit"], "not installed"),
    (["--dummies", "0"], "at least one ring"),
])
@pytest.mark.parametrize("kit", KITS)
def test_bad_input_fails_and_writes_nothing(tmp_path, kit, change, message):
    arguments = {"--kit": kit, "--dev": KITS[kit], "--ratio": "1:8", "--dummies": "1"}
    arguments.update(dict(zip(change[::2], change[1::2])))
    out = tmp_path / "out"
    flat = [item for pair in arguments.items() for item in pair]
    result = run_kadri("gen", "bjt-array", *flat, "--out", str(out))
    assert result.returncode != 0
    assert result.stderr.startswith("kadri: ")
    assert message in result.stderr
    assert not out.exists() or list(out.iterdir()) == []


@pytest.mark.parametrize("kit", KITS)
def test_good_array_writes_four_files(tmp_path, sky130, kit):
    out = tmp_path / "out"
    result = run_kadri("gen", "bjt-array", "--kit", kit, "--dev", KITS[kit], "--ratio", "1:8",
                       "--name", "b18", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["b18.gds", "b18.placement", "b18.spice", "b18.tcl"]
    report = (out / "b18.placement").read_text()
    assert ".BBB." in report and ".BAB." in report


# Magic's log

def test_only_the_generators_own_label_moves_are_let_through():
    moved = 'Moving label "E" from pdiff to pdiffc in cell pnpMPA_4J6D6N.'
    assert complaints(moved, "t_pnp") == []
    assert complaints(moved, "pnpMPA_4J6D6N") == [moved]
    assert complaints(moved, "t_pnp", new_cells=("pnpMPA_4J6D6N",)) == [moved]
    for line in ('Moving label "EA" from metal2 to space in cell t_pnp.',
                 'Moving label "EA" from metal2 to space in cell pnpMPA_4J6D6N.',
                 'Moving label "E" from pdiff to pdiffc in cell sg13_lv_nmos_X.'):
        assert complaints(line, "t_pnp") == [line]


# layout checks of the ihp-sg13g2 array

@pytest.fixture(scope="module")
def sg13g2_array(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2")
    cell = bjt_array(kit="ihp-sg13g2", dev="pnpMPA", ratio="1:8", name="t_pnp")
    cell.write(folder)
    return get_kit("ihp-sg13g2"), cell, folder / "t_pnp.gds"


def test_sg13g2_array_passes_everycheck(sg13g2_array):
    kit, _, path = sg13g2_array
    ok, lines, message = run_checks(kit, path)
    assert ok, (lines, message)
    assert lines == [
        "t_pnp centroid: pnp devices EA 1, EB 8 units, worst distance 0.0 nm (EA to EB), limit 5 nm",
        "t_pnp dummies: pnp rows 5/5 1/1 1/1 1/1 5/5; pnp columns 5/5 1/1 1/1 1/1 5/5 dummies at the ends, "
        "1 required",
        "t_pnp ring: 1 loop, 1 hole, 25 diffusions inside with 26 tap shapes of the bipolar units",
    ]


@pytest.mark.parametrize("shift, passes", [(5, True), (6, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("letter", ["A", "B"])
def test_sg13g2_array_with_one_device_moved(sg13g2_array, tmp_path, letter, axis, shift, passes):
    kit, cell, path = sg13g2_array
    gds = Gds(path)
    units = gds.instances_at(cell.placement()[letter], diff=ACTIV)
    gds.move(units, **{f"d{axis}_nm": shift})
    ok, lines, message = run_checks(kit, gds.save(tmp_path / "moved.gds"), only=("centroid",))
    assert ok == passes, (lines, message)
    distance = float(re.search(r"([\d.]+) nm (?:from|\()", lines[0]).group(1))
    assert distance == pytest.approx(shift, abs=0.05)


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_sg13g2_array_without_one_ring_side_fails(sg13g2_array, tmp_path, side):
    kit, cell, path = sg13g2_array
    gds = Gds(path)
    ring, inner = cell.ring, cell.inner
    cut = {"bottom": (ring.x0, ring.y0, ring.x1, inner.y0), "top": (ring.x0, inner.y1, ring.x1, ring.y1),
           "left": (ring.x0, ring.y0, inner.x0, ring.y1), "right": (inner.x1, ring.y0, ring.x1, ring.y1)}[side]
    # the units sit in subcells, so the top cell's Activ is the guard ring alone
    activ = db.Region(gds.top.shapes(gds.layout.layer(*ACTIV)))
    assert not activ.is_empty()
    gds.replace(ACTIV, activ - db.Region(db.DBox(*cut).to_itype(gds.layout.dbu)))
    ok, lines, _ = run_checks(kit, gds.save(tmp_path / f"{side}.gds"), only=("ring",))
    assert not ok
    assert "not closed" in lines[0]
