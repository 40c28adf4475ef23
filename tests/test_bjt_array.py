from fractions import Fraction

import pytest

from kadri import bjt_array
from kadri.prims.pattern import square_centroid
from kadri_cli import run_kadri


def _centres(grid):
    found = {}
    for row, letters in enumerate(grid):
        for column, letter in enumerate(letters):
            if letter:
                found.setdefault(letter, []).append((row, column))
    return {letter: (Fraction(sum(r for r, _ in places), len(places)), Fraction(sum(c for _, c in places), len(places)))
            for letter, places in found.items()}


def test_ratio_1_8_is_three_by_three_with_a_in_the_centre():
    cell = bjt_array(kit="sky130", dev="pnp_05v5", ratio="1:8", name="b18")
    assert cell.core == [list("BBB"), list("BAB"), list("BBB")]
    assert cell.notes == []
    assert len(cell.grid) == 5
    assert all(letter is None for letter in cell.grid[0] + cell.grid[4])
    assert all(row[0] is None and row[4] is None for row in cell.grid)
    assert cell.counts == {"A": 1, "B": 8}
    placement = cell.placement()
    assert placement["A"] == [(16.23, 16.23)]
    assert sum(x for x, _ in placement["B"]) / 8 == pytest.approx(16.23)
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


def test_two_odd_devices_are_doubled_and_said_so():
    cell = bjt_array(kit="sky130", dev="pnp_05v5", ratio="1:3", name="b13")
    assert cell.counts == {"A": 2, "B": 6}
    assert any("doubled to 2:6" in note for note in cell.notes)
    assert any("spare" in note for note in cell.notes)


def test_netlist_has_one_instance_per_unit():
    text = bjt_array(kit="sky130", dev="pnp_05v5", ratio="1:8", name="b18").netlist()
    lines = text.splitlines()
    assert ".subckt b18 EA EB B C" in lines
    units = [line for line in lines if line.startswith("X")]
    assert len(units) == 9
    assert sum(line.split()[3] == "EA" for line in units) == 1
    assert all(line.split()[1:3] == ["C", "B"] and line.endswith("sky130_fd_pr__pnp_05v5_W3p40L3p40")
               for line in units)
    assert " m=" not in text


def test_every_active_unit_is_wired_and_no_dummy_is():
    cell = bjt_array(kit="sky130", dev="pnp_05v5", ratio="1:8", name="b18")
    via1 = [(rect, net) for layer, rect, net in cell.shapes if layer == "via1"]
    # an emitter via1 and a base via1 on each of the nine active units
    assert sum(net == "EA" for _, net in via1) == 1
    assert sum(net == "EB" for _, net in via1) == 8
    assert sum(net == "B" for _, net in via1) == 9
    pitch = cell.device.pitch
    for rect, _ in via1:
        column, row = int(rect.cx // pitch), int(rect.cy // pitch)
        assert cell.grid[row][column] is not None



@pytest.mark.parametrize("change, message", [
    (["--ratio", "1:0"], "zero"),
    (["--ratio", "1:x8"], "not of the form"),
    (["--ratio", "1:1:1:1:1"], "at most 4"),
    (["--dev", "npn_05v5"], "no bipolar device"),
    (["--kit", "nokit"], "not installed"),
    (["--dummies", "0"], "at least one ring"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, change, message):
    arguments = {"--kit": "sky130", "--dev": "pnp_05v5", "--ratio": "1:8", "--dummies": "1"}
    arguments.update(dict(zip(change[::2], change[1::2])))
    out = tmp_path / "out"
    flat = [item for pair in arguments.items() for item in pair]
    result = run_kadri("gen", "bjt-array", *flat, "--out", str(out))
    assert result.returncode != 0
    assert result.stderr.startswith("kadri: ")
    assert message in result.stderr
    assert not out.exists() or list(out.iterdir()) == []


def test_good_array_writes_four_files(tmp_path, sky130):
    out = tmp_path / "out"
    result = run_kadri("gen", "bjt-array", "--kit", "sky130", "--dev", "pnp_05v5", "--ratio", "1:8",
                    "--name", "b18", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["b18.gds", "b18.placement", "b18.spice", "b18.tcl"]
    report = (out / "b18.placement").read_text()
    assert ".BBB." in report and ".BAB." in report
