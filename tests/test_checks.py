import re

import klayout.db as db
import pytest

import gds_layers_sg13g2 as sg13g2_layers
from gds_edit import DIFF, MET1, MET3, MET3_LABEL, TAP, Gds, flat_taps, run_checks
from kadri import KadriError, bjt_array, mirror, pair
from kadri.checks.layout import run
from kadri_cli import run_kadri

NMOS = {"sky130": "nfet_01v8", "ihp-sg13g2": "sg13_lv_nmos"}
PMOS = {"sky130": "pfet_01v8", "ihp-sg13g2": "sg13_lv_pmos"}
UNIT = {"sky130": 0.5, "ihp-sg13g2": 2.0}
LMIN = {"sky130": 0.15, "ihp-sg13g2": 0.13}

# GDS pairs the edits below draw on
LAYERS = {
    "sky130": {"diff": DIFF, "poly": (66, 20), "met1": MET1, "met3": MET3, "met3_label": MET3_LABEL},
    "ihp-sg13g2": {"diff": sg13g2_layers.ACTIV, "poly": sg13g2_layers.GATPOLY, "met1": sg13g2_layers.METAL1,
                   "met3": sg13g2_layers.METAL3, "met3_label": sg13g2_layers.METAL3_LABEL},
}

# unit pitch at l = 1 um and at the kit minimum, diffusion width plus diffusion space
PITCH = {"sky130": (1 + 2 * 0.29 + 0.27, 0.15 + 2 * 0.29 + 0.27),
         "ihp-sg13g2": (1 + 2 * 0.34 + 0.21, 0.13 + 2 * 0.34 + 0.21)}


def _draw(cell, folder):
    cell.write(folder)
    return folder / f"{cell.name}.gds"


def _make(kit_name, key):
    dev = NMOS[kit_name]
    unit = UNIT[kit_name]
    if key == "pair":
        return pair(kit=kit_name, dev=dev, w=4 * unit, l=1, pattern="ABBA", dummies=2, name="t_pair")
    if key == "mirror":
        return mirror(kit=kit_name, dev=dev, ratio="1:1:4", centroid=True, name="t_mirror")
    if key == "aabb":
        return pair(kit=kit_name, dev=dev, w=8 * unit, l=1, fingers=8, pattern="AABB", dummies=2, name="t_aabb")
    if key == "abab":
        return pair(kit=kit_name, dev=dev, w=4 * unit, l=LMIN[kit_name], pattern="ABAB", dummies=1, name="t_abab")
    if key == "pmos":
        return pair(kit=kit_name, dev=PMOS[kit_name], w=4 * unit, l=1, pattern="ABBA", dummies=2, name="t_pmos")
    assert (kit_name, key) == ("sky130", "bjt")
    return bjt_array(kit="sky130", dev="pnp_05v5", ratio="1:8", name="t_bjt")


def _units(cell, letter):
    return [(unit.diff.cx, unit.diff.cy) for unit in cell.array.layout.units if unit.device == letter]


def _fails(kit, path, check, text):
    ok, lines, _ = run_checks(kit, path, only=(check,))
    assert not ok
    assert text in lines[0], lines[0]
    return lines


def _instances_at(gds, kit, centres):
    return gds.instances_at(centres, diff=LAYERS[kit.name]["diff"])


def _taps(gds, kit):
    """Every tap of the cell, merged, ready to be cut and put back with _replace_taps."""
    if kit.name == "sky130":
        return flat_taps(gds)
    return sg13g2_layers.flat_taps(gds)


def _replace_taps(gds, kit, region):
    if kit.name == "sky130":
        gds.replace(TAP, region)
    else:
        sg13g2_layers.replace_taps(gds, region)


def _distance(lines):
    text = next(line for line in lines if " centroid: " in line)
    return float(re.search(r"([\d.]+) nm (?:from|\()", text).group(1))


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """cells(kit, key) gives the cell and its GDS, drawn once per module on first use."""
    folder = tmp_path_factory.mktemp("cells")
    drawn = {}

    def get(kit, key):
        if (kit.name, key) not in drawn:
            cell = _make(kit.name, key)
            drawn[kit.name, key] = (cell, _draw(cell, folder / kit.name))
        return drawn[kit.name, key]

    return get


def test_reference_like_cells_pass(kit, cells):
    keys = ("pair", "mirror", "bjt") if kit.name == "sky130" else ("pair", "mirror")
    for key in keys:
        _, path = cells(kit, key)
        ok, lines, message = run_checks(kit, path, required_dummies=1 if key == "bjt" else 2)
        assert ok, (lines, message)
        assert len(lines) == 3
        assert _distance(lines) == 0.0


def test_pmos_pair_passes_and_a_gap_in_its_well_ring_fails(kit, cells, tmp_path):
    _, path = cells(kit, "pmos")
    ok, lines, message = run_checks(kit, path, required_dummies=2)
    assert ok, (lines, message)
    assert "pmos devices DA 4, DB 4 units" in lines[0]

    gds = Gds(path)
    taps = _taps(gds, kit)
    _replace_taps(gds, kit, taps - db.Region(_slot(taps.bbox(), "bottom", gds)))
    _fails(kit, gds.save(tmp_path / "gap.gds"), "ring", "not closed")


def test_every_unit_lands_where_the_placer_meant(kit, cells):
    cell, path = cells(kit, "pair")
    gds = Gds(path)
    units = cell.array.layout.units
    assert {unit.orientation for unit in units} == {"0", "h", "v", "180"}
    found = _instances_at(gds, kit, [(unit.diff.cx, unit.diff.cy) for unit in units])
    drawn = sorted(tuple(round(value * gds.layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
                   for box in (instance.bbox_per_layer(gds.layout.layer(*LAYERS[kit.name]["diff"]))
                               for instance in found))
    meant = sorted((round(unit.diff.x0, 3), round(unit.diff.y0, 3), round(unit.diff.x1, 3), round(unit.diff.y1, 3))
                   for unit in units)
    assert drawn == meant


def test_a_cell_checked_as_the_other_kit_fails(kit, cells, sky130, sg13g2):
    _, path = cells(kit, "pair")
    other = sg13g2 if kit.name == "sky130" else sky130
    ok, lines, _ = run_checks(other, path, required_dummies=2)
    assert not ok
    assert "no unit found" in lines[0]
    assert "no tap ring found" in lines[2]


# centroid

@pytest.mark.parametrize("letter, shift, passes", [("B", 5, True), ("B", 6, False), ("A", 5, True), ("A", 6, False)])
def test_pair_with_one_device_moved(kit, cells, tmp_path, letter, shift, passes):
    cell, path = cells(kit, "pair")
    gds = Gds(path)
    units = _instances_at(gds, kit, _units(cell, letter))
    assert len(units) == 4
    gds.move(units, dx_nm=shift)
    ok, lines, message = run_checks(kit, gds.save(tmp_path / "moved.gds"), only=("centroid",))
    assert ok == passes, (lines, message)
    assert _distance(lines) == pytest.approx(shift, abs=0.05)
    if not passes:
        assert "FAIL" in lines[0]


def test_pair_moved_in_y_fails(kit, cells, tmp_path):
    cell, path = cells(kit, "pair")
    gds = Gds(path)
    gds.move(_instances_at(gds, kit, _units(cell, "B")), dy_nm=6)
    ok, lines, _ = run_checks(kit, gds.save(tmp_path / "moved.gds"), only=("centroid",))
    assert not ok
    assert _distance(lines) == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("shift_b, shift_c, worst, passes", [
    (40, 70, "DC", False), (70, 40, "DB", False), (2, 4, "DC", True), (4, 2, "DB", True)])
def test_mirror_reports_the_worst_device(kit, cells, tmp_path, shift_b, shift_c, worst, passes):
    cell, path = cells(kit, "mirror")
    gds = Gds(path)
    # C has four times the units of B, so it takes four times the move for the same shift
    gds.move(_instances_at(gds, kit, _units(cell, "B")), dx_nm=shift_b)
    gds.move(_instances_at(gds, kit, _units(cell, "C")), dx_nm=shift_c)
    ok, lines, message = run_checks(kit, gds.save(tmp_path / "moved.gds"), only=("centroid",))
    assert ok == passes, (lines, message)
    assert _distance(lines) == pytest.approx(max(shift_b, shift_c), abs=0.05)
    assert worst in lines[0]


def test_mirror_with_one_unit_of_c_moved_fails(kit, cells, tmp_path):
    """R7: all gates of the mirror are one net, so only the drains tell C from A and B."""
    cell, path = cells(kit, "mirror")
    gds = Gds(path)
    first_c = _units(cell, "C")[:1]
    gds.move(_instances_at(gds, kit, first_c), dx_nm=100)
    lines = _fails(kit, gds.save(tmp_path / "moved.gds"), "centroid", "DC")
    # one of 8 units moved by 100 nm moves the centroid of C by 12.5 nm
    assert _distance(lines) == pytest.approx(12.5, abs=0.05)


@pytest.mark.parametrize("shift, passes", [(5, True), (6, False)])
def test_bipolar_array_with_the_one_unit_off_centre(sky130, cells, tmp_path, shift, passes):
    cell, path = cells(sky130, "bjt")
    gds = Gds(path)
    centre = cell.placement()["A"]
    instances = [instance for instance in gds.top.each_inst()
                 if (instance.bbox().center().x, instance.bbox().center().y) == tuple(gds.nm(v) for v in centre[0])]
    assert len(instances) == 1
    gds.move(instances, dx_nm=shift)
    ok, lines, message = run_checks(sky130, gds.save(tmp_path / "moved.gds"), only=("centroid",))
    assert ok == passes, (lines, message)
    assert _distance(lines) == pytest.approx(shift, abs=0.05)
    assert "pnp" in lines[0]


def test_one_device_only_fails(kit, cells, tmp_path):
    cell, path = cells(kit, "pair")
    gds = Gds(path)
    gds.delete(_instances_at(gds, kit, _units(cell, "B")))
    gds.unlabel("DB")
    gds.unlabel("GB")
    _fails(kit, gds.save(tmp_path / "one.gds"), "centroid", "1 device (DA+S)")


def test_missing_label_fails(kit, cells, tmp_path):
    _, path = cells(kit, "pair")
    gds = Gds(path)
    gds.unlabel("DA")
    _fails(kit, gds.save(tmp_path / "nolabel.gds"), "centroid", "reaches no port")


@pytest.mark.parametrize("label, message", [("DX", "port DX reaches no unit"), ("DA", "port DA is on 2 nets")])
def test_label_on_floating_metal_fails(kit, cells, tmp_path, label, message):
    _, path = cells(kit, "pair")
    layers = LAYERS[kit.name]
    gds = Gds(path)
    box = gds.top.bbox()
    x, y = box.right * gds.layout.dbu + 5, box.top * gds.layout.dbu + 5
    gds.add(layers["met3"], (x, y, x + 1, y + 1))
    gds.label(layers["met3_label"], label, x + 0.5, y + 0.5)
    _fails(kit, gds.save(tmp_path / "stray.gds"), "centroid", message)


def test_shorted_ports_fail(kit, cells, tmp_path):
    cell, path = cells(kit, "pair")
    gds = Gds(path)
    # a met3 bar across the right ends of the two drain tracks, which have no track between them
    tracks = [rect for layer, rect, net in cell.array.layout.shapes if layer == "met3" and net in ("DA", "DB")]
    x1 = max(rect.x1 for rect in tracks)
    gds.add(LAYERS[kit.name]["met3"], (x1 - 0.5, min(rect.y0 for rect in tracks), x1, max(rect.y1 for rect in tracks)))
    _fails(kit, gds.save(tmp_path / "short.gds"), "centroid", "ports DA and DB are one net")


def test_missing_and_garbled_gds_fail(kit, tmp_path):
    with pytest.raises(KadriError, match="is not there"):
        run(kit, tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(KadriError, match="cannot be read"):
        run(kit, garbled)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(KadriError):
        run(kit, empty)


def test_cell_choice(kit, cells, tmp_path):
    _, path = cells(kit, "pair")
    with pytest.raises(KadriError, match="no cell 'nothere'"):
        run(kit, path, cell="nothere")
    gds = Gds(path)
    gds.layout.create_cell("second_top")
    second = gds.save(tmp_path / "two_tops.gds")
    with pytest.raises(KadriError, match="2 top cells"):
        run(kit, second)
    ok, lines, message = run_checks(kit, second, cell="t_pair", required_dummies=2)
    assert ok, (lines, message)


def test_aabb_distance_matches_the_hand_figure(kit, cells):
    """AABB repeated over 8 + 8 units puts A at columns 0 1 4 5 8 9 12 13 and B at 2 3 6 7 10 11 14 15.

    The means are 6.5 and 8.5 columns, so B sits two unit pitches from A. With the
    pitch of doc/prims.md (diffusion width plus 0.27 um, 1 + 2 x 0.29 + 0.27 = 1.85 um
    at l = 1 um) that is 3.700 um. On ihp-sg13g2 the diffusion reaches 0.34 um past the
    gate and the spacing is 0.21 um, so the pitch is 1.89 um and B sits 3.780 um from A.
    """
    _, path = cells(kit, "aabb")
    ok, lines, _ = run_checks(kit, path, only=("centroid",))
    assert not ok
    assert _distance(lines) == pytest.approx(2 * PITCH[kit.name][0] * 1000, abs=1)


def test_abab_distance_matches_the_hand_figure(kit, cells):
    """ABAB over 4 + 4 units at the minimum length: one pitch.

    That is 0.15 + 2 x 0.29 + 0.27 = 1.0 um on sky130 and 0.13 + 2 x 0.34 + 0.21 = 1.02 um
    on ihp-sg13g2.
    """
    _, path = cells(kit, "abab")
    ok, lines, _ = run_checks(kit, path, only=("centroid",))
    assert not ok
    assert _distance(lines) == pytest.approx(PITCH[kit.name][1] * 1000, abs=1)


# dummies

def _row_ends(cell):
    dummies = [unit for unit in cell.array.layout.units if unit.device is None]
    ordered = sorted(dummies, key=lambda unit: unit.diff.cx)
    return ordered[0], ordered[-1]


@pytest.mark.parametrize("end", ["left", "right"])
def test_one_dummy_short_fails(kit, cells, tmp_path, end):
    cell, path = cells(kit, "pair")
    left, right = _row_ends(cell)
    unit = left if end == "left" else right
    gds = Gds(path)
    gds.delete(_instances_at(gds, kit, [(unit.diff.cx, unit.diff.cy)]))
    ok, lines, _ = run_checks(kit, gds.save(tmp_path / "short.gds"), required_dummies=2, only=("dummies",))
    assert not ok
    assert f"ends in 1 of the 2 required dummies at its {end} end" in lines[0]


@pytest.mark.parametrize("required, passes", [(2, True), (3, False)])
def test_dummy_count_against_the_request(kit, cells, required, passes):
    _, path = cells(kit, "pair")
    ok, lines, _ = run_checks(kit, path, required_dummies=required, only=("dummies",))
    assert ok == passes
    assert "nmos rows 2/2" in lines[0] or "ends in 2 of the 3 required" in lines[0]


def test_dummy_with_its_gate_on_a_signal_net_is_no_dummy(kit, cells, tmp_path):
    cell, path = cells(kit, "pair")
    array = cell.array
    shape = array.device.shape
    inner = sorted((unit for unit in array.layout.units if unit.device is None), key=lambda unit: unit.diff.cx)[1]
    gate_line = next(rect for layer, rect, net in array.layout.shapes if layer == "met1" and net == "GA")

    # keep the dummy's source and drain on the rail, and take its gate up to the GA line
    gds = Gds(path)
    dbu = gds.layout.dbu
    met1_layer = LAYERS[kit.name]["met1"]
    met1 = db.Region(gds.top.shapes(gds.layout.layer(*met1_layer)))
    d = inner.diff
    met1 -= db.Region(db.DBox(d.x0 + shape.sd_inset, d.y0, d.x1 - shape.sd_inset, d.y1 + shape.gate_y1).to_itype(dbu))
    met1 += db.Region(db.DBox(d.x0 + shape.sd_inset, d.y0, d.x1 - shape.sd_inset, d.y1).to_itype(dbu))
    gate = array._gate_strip(inner)
    met1 += db.Region(db.DBox(gate.x0, gate.y0, gate.x1, gate_line.y0 + 0.05).to_itype(dbu))
    gds.replace(met1_layer, met1)
    path = gds.save(tmp_path / "gate.gds")

    ok, lines, _ = run_checks(kit, path, required_dummies=2, only=("dummies",))
    assert not ok
    assert "ends in 1 of the 2 required dummies at its left end" in lines[0]
    ok, lines, _ = run_checks(kit, path, required_dummies=1, only=("dummies",))
    assert ok, lines


def test_bipolar_array_judges_rows_and_columns(sky130, cells):
    _, path = cells(sky130, "bjt")
    ok, lines, _ = run_checks(sky130, path, required_dummies=1, only=("dummies",))
    assert ok
    assert "pnp rows 5/5 1/1 1/1 1/1 5/5" in lines[0]
    assert "pnp columns 5/5 1/1 1/1 1/1 5/5" in lines[0]
    ok, lines, _ = run_checks(sky130, path, required_dummies=2, only=("dummies",))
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


@pytest.mark.parametrize("kit_name, key", [pytest.param("sky130", "pair", id="pair"),
                                           pytest.param("sky130", "bjt", id="bjt"),
                                           pytest.param("ihp-sg13g2", "pair", id="ihp-sg13g2-pair")])
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_with_a_one_step_gap_fails(kit, cells, tmp_path, key, side):
    _, path = cells(kit, key)
    gds = Gds(path)
    taps = _taps(gds, kit)
    slot = db.Region(_slot(taps.bbox(), side, gds))
    assert (taps & slot).area() == gds.nm(0.005) * gds.nm(0.5)
    _replace_taps(gds, kit, taps - slot)
    ok, lines, _ = run_checks(kit, gds.save(tmp_path / f"{key}_{side}.gds"), only=("ring",))
    assert not ok
    assert "not closed" in lines[0]


def test_ring_untouched_after_a_rewrite_passes(kit, cells, tmp_path):
    _, path = cells(kit, "pair")
    gds = Gds(path)
    _replace_taps(gds, kit, _taps(gds, kit))
    ok, lines, _ = run_checks(kit, gds.save(tmp_path / "same.gds"), only=("ring",))
    assert ok, lines


def test_diffusion_outside_the_ring_fails(kit, cells, tmp_path):
    _, path = cells(kit, "pair")
    gds = Gds(path)
    box = gds.top.bbox()
    x, y = box.right * gds.layout.dbu + 2, box.bottom * gds.layout.dbu
    gds.add(LAYERS[kit.name]["diff"], (x, y, x + 0.5, y + 0.5))
    _fails(kit, gds.save(tmp_path / "outside.gds"), "ring", "1 diffusion(s) lie outside the ring")


def test_two_rings_fail(kit, cells, tmp_path):
    _, path = cells(kit, "pair")
    gds = Gds(path)
    outer = gds.top.bbox().enlarged(gds.nm(2))
    second = db.Region(outer) - db.Region(outer.enlarged(-gds.nm(0.5)))
    _replace_taps(gds, kit, _taps(gds, kit) + second)
    _fails(kit, gds.save(tmp_path / "two.gds"), "ring", "2 separate tap shapes")


def test_ring_with_two_holes_fails(kit, cells, tmp_path):
    _, path = cells(kit, "pair")
    gds = Gds(path)
    taps = _taps(gds, kit)
    ring = taps.bbox()
    # On ihp-sg13g2 a tap bar over a unit would turn its Activ into tap, so the
    # bar runs between the ring and the first dummy instead.
    x = ring.center().x if kit.name == "sky130" else ring.left + gds.nm(1.0)
    bar = db.Box(x - gds.nm(0.1), ring.bottom, x + gds.nm(0.1), ring.top)
    _replace_taps(gds, kit, taps + db.Region(bar))
    _fails(kit, gds.save(tmp_path / "bar.gds"), "ring", "2 holes")


# command line


def test_command_line(kit, cells, tmp_path):
    # sky130 is the default kit, so its case names none
    option = [] if kit.name == "sky130" else ["--kit", kit.name]
    _, path = cells(kit, "pair")
    result = run_kadri("check", str(path), "--dummies", "2", *option)
    assert result.returncode == 0, result.stderr
    assert [line.split(":")[0] for line in result.stdout.splitlines()] == [
        "t_pair centroid", "t_pair dummies", "t_pair ring"]

    _, aabb = cells(kit, "aabb")
    result = run_kadri("check", str(aabb), "--dummies", "2", *option)
    assert result.returncode == 1
    assert "t_aabb centroid: FAIL" in result.stdout
    assert "t_aabb ring: 1 loop" in result.stdout
    assert "centroid failed" in result.stderr

    for arguments in (option + ["--only", "centre"], option + ["--dummies", "-1"], ["--kit", "nokit"]):
        result = run_kadri("check", str(path), *arguments)
        assert result.returncode != 0
        assert result.stderr.startswith("kadri: ")
    result = run_kadri("check", str(tmp_path / "none.gds"), *option)
    assert result.returncode == 1
    assert "is not there" in result.stderr


# cases from a probe of the checks

def _loop(box, width):
    outer = db.Region(box)
    return outer - db.Region(box.enlarged(-width))


def test_second_loop_with_a_spur_onto_the_bipolar_units_fails(sky130, cells, tmp_path):
    cell, path = cells(sky130, "bjt")
    gds = Gds(path)
    inner = cell.inner
    loop = _loop(db.DBox(inner.x0 + 0.1, inner.y0 + 0.1, inner.x1 - 0.1, inner.y1 - 0.1).to_itype(gds.layout.dbu),
                 gds.nm(0.2))
    spur = db.Region(db.DBox(inner.x0 + 0.2, 3.0, 0.2, 3.3).to_itype(gds.layout.dbu))
    gds.replace(TAP, flat_taps(gds) + loop + spur)
    _fails(sky130, gds.save(tmp_path / "spur.gds"), "ring", "2 separate tap shapes")


def test_stray_tap_touching_the_bipolar_units_fails(sky130, cells, tmp_path):
    _, path = cells(sky130, "bjt")
    gds = Gds(path)
    gds.replace(TAP, flat_taps(gds) + db.Region(db.DBox(-0.4, 3.0, 0.2, 3.3).to_itype(gds.layout.dbu)))
    _fails(sky130, gds.save(tmp_path / "stray.gds"), "ring", "2 separate tap shapes")


# a third-metal label layer and the via below that metal, by kit
@pytest.mark.parametrize("pairs", [{"sky130": (70, 5), "ihp-sg13g2": sg13g2_layers.METAL3_LABEL},
                                   {"sky130": (69, 44), "ihp-sg13g2": sg13g2_layers.VIA2}], ids=["pair0", "pair1"])
def test_label_on_no_metal_fails(kit, cells, tmp_path, pairs):
    pair = pairs[kit.name]
    _, path = cells(kit, "pair")
    gds = Gds(path)
    box = gds.top.bbox()
    gds.label(pair, "DA", box.left * gds.layout.dbu - 5, box.bottom * gds.layout.dbu)
    _fails(kit, gds.save(tmp_path / "off.gds"), "centroid", f"on {pair[0]}/{pair[1]} is on no metal")


@pytest.mark.parametrize("poly_x", [(-1.3, -0.9), (-2.1, -0.9)])
def test_poly_over_diffusion_that_makes_no_transistor_fails(kit, cells, tmp_path, poly_x):
    _, path = cells(kit, "pair")
    layers = LAYERS[kit.name]
    gds = Gds(path)
    gds.add(layers["diff"], (-2.0, 2.0, -1.0, 2.5))
    gds.add(layers["poly"], (poly_x[0], 1.8, poly_x[1], 2.7))
    with pytest.raises(KadriError, match="KLayout made no device of a shape"):
        run(kit, gds.save(tmp_path / "gate.gds"), out=lambda line: None)


def test_stray_transistor_fails(kit, cells, tmp_path):
    _, path = cells(kit, "pair")
    layers = LAYERS[kit.name]
    gds = Gds(path)
    gds.add(layers["diff"], (-2.0, 2.0, -1.0, 2.5))
    gds.add(layers["poly"], (-1.6, 1.8, -1.4, 2.7))
    _fails(kit, gds.save(tmp_path / "stray.gds"), "centroid", "reaches no port")


@pytest.mark.parametrize("key", ["pair", "mirror", "aabb"])
@pytest.mark.parametrize("rotation", [db.Trans.R90, db.Trans.R270, db.Trans.M45])
def test_a_turned_cell_is_judged_as_drawn(kit, cells, tmp_path, key, rotation):
    _, path = cells(kit, key)
    gds = Gds(path)
    gds.top.transform(db.Trans(rotation))
    ok, lines, message = run_checks(kit, gds.save(tmp_path / "turned.gds"), required_dummies=2)
    assert ok == (key != "aabb"), (lines, message)
    assert " rows 2/2" in lines[1]
    assert "FAIL" not in lines[1] and "FAIL" not in lines[2]


def test_a_cell_wrapped_in_another_says_where_its_labels_are(kit, cells, tmp_path):
    _, path = cells(kit, "pair")
    gds = Gds(path)
    wrapper = gds.layout.create_cell("wrap")
    wrapper.insert(db.CellInstArray(gds.top.cell_index(), db.Trans()))
    wrapped = gds.save(tmp_path / "wrapped.gds")
    ok, lines, _ = run_checks(kit, wrapped, only=("centroid",))
    assert not ok
    assert "labels inside subcells are not read" in lines[0]
    ok, lines, message = run_checks(kit, wrapped, cell="t_pair", required_dummies=2)
    assert ok, (lines, message)


@pytest.mark.parametrize("key", ["pair", "pmos"])
def test_ring_contacts_stand_at_most_a_pitch_apart_on_every_side(kit, cells, key):
    cell, path = cells(kit, key)
    gds = Gds(path)
    pitch = kit.rules.ntap_contact_pitch if key == "pmos" else kit.rules.ptap_contact_pitch
    outer, inner = cell.array.layout.ring, cell.array.layout.inner
    cuts = [polygon.bbox() for polygon in gds.region(kit.gds.contact).each()]
    centres = [(gds.layout.dbu * box.center().x, gds.layout.dbu * box.center().y) for box in cuts]
    sides = {
        "bottom": sorted(x for x, y in centres if outer.y0 < y < inner.y0),
        "top": sorted(x for x, y in centres if inner.y1 < y < outer.y1),
        "left": sorted(y for x, y in centres if outer.x0 < x < inner.x0),
        "right": sorted(y for x, y in centres if inner.x1 < x < outer.x1),
    }
    for side, along in sides.items():
        span = outer.width if side in ("bottom", "top") else outer.height
        assert len(along) >= 2, side
        gaps = [b - a for a, b in zip(along, along[1:])]
        assert max(gaps) <= pitch + 1e-6, (side, max(gaps))
        # far fewer cuts than a fully contacted side
        assert len(along) <= 2 * (span / pitch + 2), (side, len(along))
