import re

import klayout.db as db
import pytest

from gds_edit import DIFF, MET3, MET3_LABEL, TAP, Gds, flat_taps
from kadri import KadriError, bjt_array, mirror, pair
from kadri.checks.layout import run
from kadri_cli import run_kadri


def _draw(cell, folder):
    cell.write(folder)
    return folder / f"{cell.name}.gds"


def _units(cell, letter):
    return [(unit.diff.cx, unit.diff.cy) for unit in cell.array.layout.units if unit.device == letter]


def _check(kit, path, **options):
    lines = []
    try:
        run(kit, path, out=lines.append, **options)
    except KadriError as error:
        return False, lines, str(error)
    return True, lines, ""


def _fails(kit, path, check, text):
    ok, lines, _ = _check(kit, path, only=(check,))
    assert not ok
    assert text in lines[0], lines[0]
    return lines


def _distance(lines):
    text = next(line for line in lines if " centroid: " in line)
    return float(re.search(r"([\d.]+) nm (?:from|\()", text).group(1))


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    made = {
        "pair": pair(kit="sky130", dev="nfet_01v8", w=2, l=1, pattern="ABBA", dummies=2, name="t_pair"),
        "mirror": mirror(kit="sky130", dev="nfet_01v8", ratio="1:1:4", centroid=True, name="t_mirror"),
        "bjt": bjt_array(kit="sky130", dev="pnp_05v5", ratio="1:8", name="t_bjt"),
        "aabb": pair(kit="sky130", dev="nfet_01v8", w=4, l=1, fingers=8, pattern="AABB", dummies=2,
                     name="t_aabb"),
        "abab": pair(kit="sky130", dev="nfet_01v8", w=2, l=0.15, pattern="ABAB", dummies=1, name="t_abab"),
    }
    return {key: (cell, _draw(cell, folder)) for key, cell in made.items()}


def test_reference_like_cells_pass(sky130, cells):
    for key in ("pair", "mirror", "bjt"):
        _, path = cells[key]
        ok, lines, message = _check(sky130, path, required_dummies=1 if key == "bjt" else 2)
        assert ok, (lines, message)
        assert len(lines) == 3
        assert _distance(lines) == 0.0


# centroid

@pytest.mark.parametrize("letter, shift, passes", [("B", 5, True), ("B", 6, False), ("A", 5, True), ("A", 6, False)])
def test_pair_with_one_device_moved(sky130, cells, tmp_path, letter, shift, passes):
    cell, path = cells["pair"]
    gds = Gds(path)
    gds.move(gds.instances_at(_units(cell, letter)), dx_nm=shift)
    ok, lines, message = _check(sky130, gds.save(tmp_path / "moved.gds"), only=("centroid",))
    assert ok == passes, (lines, message)
    assert _distance(lines) == pytest.approx(shift, abs=0.05)
    if not passes:
        assert "FAIL" in lines[0]


def test_pair_moved_in_y_fails(sky130, cells, tmp_path):
    cell, path = cells["pair"]
    gds = Gds(path)
    gds.move(gds.instances_at(_units(cell, "B")), dy_nm=6)
    ok, lines, _ = _check(sky130, gds.save(tmp_path / "moved.gds"), only=("centroid",))
    assert not ok
    assert _distance(lines) == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("shift_b, shift_c, worst, passes", [
    (40, 70, "DC", False), (70, 40, "DB", False), (2, 4, "DC", True), (4, 2, "DB", True)])
def test_mirror_reports_the_worst_device(sky130, cells, tmp_path, shift_b, shift_c, worst, passes):
    cell, path = cells["mirror"]
    gds = Gds(path)
    # C has four times the units of B, so it takes four times the move for the same shift
    gds.move(gds.instances_at(_units(cell, "B")), dx_nm=shift_b)
    gds.move(gds.instances_at(_units(cell, "C")), dx_nm=shift_c)
    ok, lines, message = _check(sky130, gds.save(tmp_path / "moved.gds"), only=("centroid",))
    assert ok == passes, (lines, message)
    assert _distance(lines) == pytest.approx(max(shift_b, shift_c), abs=0.05)
    assert worst in lines[0]


def test_mirror_with_one_unit_of_c_moved_fails(sky130, cells, tmp_path):
    """R7: all gates of the mirror are one net, so only the drains tell C from A and B."""
    cell, path = cells["mirror"]
    gds = Gds(path)
    first_c = _units(cell, "C")[:1]
    gds.move(gds.instances_at(first_c), dx_nm=100)
    lines = _fails(sky130, gds.save(tmp_path / "moved.gds"), "centroid", "DC")
    # one of 8 units moved by 100 nm moves the centroid of C by 12.5 nm
    assert _distance(lines) == pytest.approx(12.5, abs=0.05)


@pytest.mark.parametrize("shift, passes", [(5, True), (6, False)])
def test_bipolar_array_with_the_one_unit_off_centre(sky130, cells, tmp_path, shift, passes):
    cell, path = cells["bjt"]
    gds = Gds(path)
    centre = cell.placement()["A"]
    instances = [instance for instance in gds.top.each_inst()
                 if (instance.bbox().center().x, instance.bbox().center().y) == tuple(gds.nm(v) for v in centre[0])]
    assert len(instances) == 1
    gds.move(instances, dx_nm=shift)
    ok, lines, message = _check(sky130, gds.save(tmp_path / "moved.gds"), only=("centroid",))
    assert ok == passes, (lines, message)
    assert _distance(lines) == pytest.approx(shift, abs=0.05)
    assert "pnp" in lines[0]


def test_one_device_only_fails(sky130, cells, tmp_path):
    cell, path = cells["pair"]
    gds = Gds(path)
    gds.delete(gds.instances_at(_units(cell, "B")))
    gds.unlabel("DB")
    gds.unlabel("GB")
    _fails(sky130, gds.save(tmp_path / "one.gds"), "centroid", "1 device (DA+S)")


def test_missing_label_fails(sky130, cells, tmp_path):
    _, path = cells["pair"]
    gds = Gds(path)
    gds.unlabel("DA")
    _fails(sky130, gds.save(tmp_path / "nolabel.gds"), "centroid", "reaches no port")


@pytest.mark.parametrize("label, message", [("DX", "port DX reaches no unit"), ("DA", "port DA is on 2 nets")])
def test_label_on_floating_metal_fails(sky130, cells, tmp_path, label, message):
    _, path = cells["pair"]
    gds = Gds(path)
    box = gds.top.bbox()
    x, y = box.right * gds.layout.dbu + 5, box.top * gds.layout.dbu + 5
    gds.add(MET3, (x, y, x + 1, y + 1))
    gds.label(MET3_LABEL, label, x + 0.5, y + 0.5)
    _fails(sky130, gds.save(tmp_path / "stray.gds"), "centroid", message)


def test_shorted_ports_fail(sky130, cells, tmp_path):
    cell, path = cells["pair"]
    gds = Gds(path)
    # a met3 bar across the right ends of the two drain tracks, which have no track between them
    tracks = [rect for layer, rect, net in cell.array.layout.shapes if layer == "met3" and net in ("DA", "DB")]
    x1 = max(rect.x1 for rect in tracks)
    gds.add(MET3, (x1 - 0.5, min(rect.y0 for rect in tracks), x1, max(rect.y1 for rect in tracks)))
    _fails(sky130, gds.save(tmp_path / "short.gds"), "centroid", "ports DA and DB are one net")


def test_missing_and_garbled_gds_fail(sky130, tmp_path):
    with pytest.raises(KadriError, match="is not there"):
        run(sky130, tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(KadriError, match="cannot be read"):
        run(sky130, garbled)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(KadriError):
        run(sky130, empty)


def test_cell_choice(sky130, cells, tmp_path):
    _, path = cells["pair"]
    with pytest.raises(KadriError, match="no cell 'nothere'"):
        run(sky130, path, cell="nothere")
    gds = Gds(path)
    gds.layout.create_cell("second_top")
    second = gds.save(tmp_path / "two_tops.gds")
    with pytest.raises(KadriError, match="2 top cells"):
        run(sky130, second)
    ok, lines, message = _check(sky130, second, cell="t_pair", required_dummies=2)
    assert ok, (lines, message)


def test_aabb_distance_matches_the_hand_figure(sky130, cells):
    """AABB repeated over 8 + 8 units puts A at columns 0 1 4 5 8 9 12 13 and B at 2 3 6 7 10 11 14 15.

    The means are 6.5 and 8.5 columns, so B sits two unit pitches from A. With the
    pitch of doc/prims.md (diffusion width plus 0.27 um, 1 + 2 x 0.29 + 0.27 = 1.85 um
    at l = 1 um) that is 3.700 um.
    """
    _, path = cells["aabb"]
    ok, lines, _ = _check(sky130, path, only=("centroid",))
    assert not ok
    assert _distance(lines) == pytest.approx(2 * 1.85 * 1000, abs=1)


def test_abab_distance_matches_the_hand_figure(sky130, cells):
    """ABAB over 4 + 4 units at l = 0.15 um: one pitch, 0.15 + 2 x 0.29 + 0.27 = 1.0 um."""
    _, path = cells["abab"]
    ok, lines, _ = _check(sky130, path, only=("centroid",))
    assert not ok
    assert _distance(lines) == pytest.approx(1000, abs=1)


# dummies

def _row_ends(cell):
    dummies = [unit for unit in cell.array.layout.units if unit.device is None]
    ordered = sorted(dummies, key=lambda unit: unit.diff.cx)
    return ordered[0], ordered[-1]


@pytest.mark.parametrize("end", ["left", "right"])
def test_one_dummy_short_fails(sky130, cells, tmp_path, end):
    cell, path = cells["pair"]
    left, right = _row_ends(cell)
    unit = left if end == "left" else right
    gds = Gds(path)
    gds.delete(gds.instances_at([(unit.diff.cx, unit.diff.cy)]))
    ok, lines, _ = _check(sky130, gds.save(tmp_path / "short.gds"), required_dummies=2, only=("dummies",))
    assert not ok
    assert f"ends in 1 of the 2 required dummies at its {end} end" in lines[0]


@pytest.mark.parametrize("required, passes", [(2, True), (3, False)])
def test_dummy_count_against_the_request(sky130, cells, required, passes):
    _, path = cells["pair"]
    ok, lines, _ = _check(sky130, path, required_dummies=required, only=("dummies",))
    assert ok == passes
    assert "nmos rows 2/2" in lines[0] or "ends in 2 of the 3 required" in lines[0]


def test_dummy_with_its_gate_on_a_signal_net_is_no_dummy(sky130, cells, tmp_path):
    cell, path = cells["pair"]
    array = cell.array
    shape = array.device.shape
    inner = sorted((unit for unit in array.layout.units if unit.device is None), key=lambda unit: unit.diff.cx)[1]
    gate_line = next(rect for layer, rect, net in array.layout.shapes if layer == "met1" and net == "GA")

    # keep the dummy's source and drain on the rail, and take its gate up to the GA line
    gds = Gds(path)
    dbu = gds.layout.dbu
    met1 = db.Region(gds.top.shapes(gds.layout.layer(68, 20)))
    d = inner.diff
    met1 -= db.Region(db.DBox(d.x0 + shape.sd_inset, d.y0, d.x1 - shape.sd_inset, d.y1 + shape.gate_y1).to_itype(dbu))
    met1 += db.Region(db.DBox(d.x0 + shape.sd_inset, d.y0, d.x1 - shape.sd_inset, d.y1).to_itype(dbu))
    gate = array._gate_strip(inner)
    met1 += db.Region(db.DBox(gate.x0, gate.y0, gate.x1, gate_line.y0 + 0.05).to_itype(dbu))
    gds.replace((68, 20), met1)
    path = gds.save(tmp_path / "gate.gds")

    ok, lines, _ = _check(sky130, path, required_dummies=2, only=("dummies",))
    assert not ok
    assert "ends in 1 of the 2 required dummies at its left end" in lines[0]
    ok, lines, _ = _check(sky130, path, required_dummies=1, only=("dummies",))
    assert ok, lines


def test_bipolar_array_judges_rows_and_columns(sky130, cells):
    _, path = cells["bjt"]
    ok, lines, _ = _check(sky130, path, required_dummies=1, only=("dummies",))
    assert ok
    assert "pnp rows 5/5 1/1 1/1 1/1 5/5" in lines[0]
    assert "pnp columns 5/5 1/1 1/1 1/1 5/5" in lines[0]
    ok, lines, _ = _check(sky130, path, required_dummies=2, only=("dummies",))
    assert not ok


# guard ring

def _slot(ring, side, gds):
    """A slot one grid step wide across the middle of one side of the ring (dbu box)."""
    step = gds.nm(0.005)
    band = gds.nm(0.6)
    cx, cy = ring.center().x, ring.center().y
    if side == "bottom":
        return db.Box(cx, ring.bottom - 10, cx + step, ring.bottom + band)
    if side == "top":
        return db.Box(cx, ring.top - band, cx + step, ring.top + 10)
    if side == "left":
        return db.Box(ring.left - 10, cy, ring.left + band, cy + step)
    return db.Box(ring.right - band, cy, ring.right + 10, cy + step)


@pytest.mark.parametrize("key", ["pair", "bjt"])
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_with_a_one_step_gap_fails(sky130, cells, tmp_path, key, side):
    _, path = cells[key]
    gds = Gds(path)
    taps = flat_taps(gds)
    slot = db.Region(_slot(taps.bbox(), side, gds))
    assert (taps & slot).area() == gds.nm(0.005) * gds.nm(0.5)
    gds.replace(TAP, taps - slot)
    ok, lines, _ = _check(sky130, gds.save(tmp_path / f"{key}_{side}.gds"), only=("ring",))
    assert not ok
    assert "not closed" in lines[0]


def test_ring_untouched_after_a_rewrite_passes(sky130, cells, tmp_path):
    _, path = cells["pair"]
    gds = Gds(path)
    gds.replace(TAP, flat_taps(gds))
    ok, lines, _ = _check(sky130, gds.save(tmp_path / "same.gds"), only=("ring",))
    assert ok, lines


def test_diffusion_outside_the_ring_fails(sky130, cells, tmp_path):
    _, path = cells["pair"]
    gds = Gds(path)
    box = gds.top.bbox()
    x, y = box.right * gds.layout.dbu + 2, box.bottom * gds.layout.dbu
    gds.add(DIFF, (x, y, x + 0.5, y + 0.5))
    _fails(sky130, gds.save(tmp_path / "outside.gds"), "ring", "1 diffusion(s) lie outside the ring")


def test_two_rings_fail(sky130, cells, tmp_path):
    _, path = cells["pair"]
    gds = Gds(path)
    outer = gds.top.bbox().enlarged(gds.nm(2))
    second = db.Region(outer) - db.Region(outer.enlarged(-gds.nm(0.5)))
    gds.replace(TAP, flat_taps(gds) + second)
    _fails(sky130, gds.save(tmp_path / "two.gds"), "ring", "2 separate tap shapes")


def test_ring_with_two_holes_fails(sky130, cells, tmp_path):
    _, path = cells["pair"]
    gds = Gds(path)
    taps = flat_taps(gds)
    ring = taps.bbox()
    bar = db.Box(ring.center().x - gds.nm(0.1), ring.bottom, ring.center().x + gds.nm(0.1), ring.top)
    gds.replace(TAP, taps + db.Region(bar))
    _fails(sky130, gds.save(tmp_path / "bar.gds"), "ring", "2 holes")


# command line


def test_command_line(sky130, cells, tmp_path):
    _, path = cells["pair"]
    result = run_kadri("check", str(path), "--dummies", "2")
    assert result.returncode == 0, result.stderr
    assert [line.split(":")[0] for line in result.stdout.splitlines()] == [
        "t_pair centroid", "t_pair dummies", "t_pair ring"]

    _, aabb = cells["aabb"]
    result = run_kadri("check", str(aabb), "--dummies", "2")
    assert result.returncode == 1
    assert "t_aabb centroid: FAIL" in result.stdout
    assert "t_aabb ring: 1 loop" in result.stdout
    assert "centroid failed" in result.stderr

    for arguments in (["--only", "centre"], ["--dummies", "-1"], ["--kit", "nokit"]):
        result = run_kadri("check", str(path), *arguments)
        assert result.returncode != 0
        assert result.stderr.startswith("kadri: ")
    result = run_kadri("check", str(tmp_path / "none.gds"))
    assert result.returncode == 1
    assert "is not there" in result.stderr


# cases from a probe of the checks

def _loop(box, width):
    outer = db.Region(box)
    return outer - db.Region(box.enlarged(-width))


def test_second_loop_with_a_spur_onto_the_bipolar_units_fails(sky130, cells, tmp_path):
    cell, path = cells["bjt"]
    gds = Gds(path)
    inner = cell.inner
    loop = _loop(db.DBox(inner.x0 + 0.1, inner.y0 + 0.1, inner.x1 - 0.1, inner.y1 - 0.1).to_itype(gds.layout.dbu),
                 gds.nm(0.2))
    spur = db.Region(db.DBox(inner.x0 + 0.2, 3.0, 0.2, 3.3).to_itype(gds.layout.dbu))
    gds.replace(TAP, flat_taps(gds) + loop + spur)
    _fails(sky130, gds.save(tmp_path / "spur.gds"), "ring", "2 separate tap shapes")


def test_stray_tap_touching_the_bipolar_units_fails(sky130, cells, tmp_path):
    _, path = cells["bjt"]
    gds = Gds(path)
    gds.replace(TAP, flat_taps(gds) + db.Region(db.DBox(-0.4, 3.0, 0.2, 3.3).to_itype(gds.layout.dbu)))
    _fails(sky130, gds.save(tmp_path / "stray.gds"), "ring", "2 separate tap shapes")


@pytest.mark.parametrize("pair", [(70, 5), (69, 44)])
def test_label_on_no_metal_fails(sky130, cells, tmp_path, pair):
    _, path = cells["pair"]
    gds = Gds(path)
    box = gds.top.bbox()
    gds.label(pair, "DA", box.left * gds.layout.dbu - 5, box.bottom * gds.layout.dbu)
    _fails(sky130, gds.save(tmp_path / "off.gds"), "centroid", f"on {pair[0]}/{pair[1]} is on no metal")


@pytest.mark.parametrize("poly_x", [(-1.3, -0.9), (-2.1, -0.9)])
def test_poly_over_diffusion_that_makes_no_transistor_fails(sky130, cells, tmp_path, poly_x):
    _, path = cells["pair"]
    gds = Gds(path)
    gds.add(DIFF, (-2.0, 2.0, -1.0, 2.5))
    gds.add((66, 20), (poly_x[0], 1.8, poly_x[1], 2.7))
    with pytest.raises(KadriError, match="KLayout made no device of a shape"):
        run(sky130, gds.save(tmp_path / "gate.gds"), out=lambda line: None)


def test_stray_transistor_fails(sky130, cells, tmp_path):
    _, path = cells["pair"]
    gds = Gds(path)
    gds.add(DIFF, (-2.0, 2.0, -1.0, 2.5))
    gds.add((66, 20), (-1.6, 1.8, -1.4, 2.7))
    _fails(sky130, gds.save(tmp_path / "stray.gds"), "centroid", "reaches no port")


@pytest.mark.parametrize("key", ["pair", "mirror", "aabb"])
@pytest.mark.parametrize("rotation", [db.Trans.R90, db.Trans.R270, db.Trans.M45])
def test_a_turned_cell_is_judged_as_drawn(sky130, cells, tmp_path, key, rotation):
    _, path = cells[key]
    gds = Gds(path)
    gds.top.transform(db.Trans(rotation))
    ok, lines, message = _check(sky130, gds.save(tmp_path / "turned.gds"), required_dummies=2)
    assert ok == (key != "aabb"), (lines, message)
    assert " rows 2/2" in lines[1]
    assert "FAIL" not in lines[1] and "FAIL" not in lines[2]


def test_a_cell_wrapped_in_another_says_where_its_labels_are(sky130, cells, tmp_path):
    _, path = cells["pair"]
    gds = Gds(path)
    wrapper = gds.layout.create_cell("wrap")
    wrapper.insert(db.CellInstArray(gds.top.cell_index(), db.Trans()))
    wrapped = gds.save(tmp_path / "wrapped.gds")
    ok, lines, _ = _check(sky130, wrapped, only=("centroid",))
    assert not ok
    assert "labels inside subcells are not read" in lines[0]
    ok, lines, message = _check(sky130, wrapped, cell="t_pair", required_dummies=2)
    assert ok, (lines, message)
