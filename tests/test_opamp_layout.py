from pathlib import Path

import klayout.db as db
import pytest

from kadri.blocks.opamp2s.build import build
from kadri.blocks.opamp2s.design import TOPOLOGY, load_design
from kadri.blocks.opamp2s.layout import GROUPS, OpampLayout, abba_rows, single_rows
from kadri.blocks.opamp2s.netlist import render_netlist
from kadri.checks.extract import extract
from kadri.checks.layout import run as run_checks
from kadri.errors import KadriError
from kadri.kits import get_kit

CASES = Path(__file__).parent / "cases"


def metal(kit, number):
    """GDS layer of the numbered metal; sky130's local interconnect comes first."""
    return kit.gds.conductors[number - 1 + (1 if kit.layers.li else 0)]


def via(kit, number):
    """GDS layer of the via from the numbered metal to the one above."""
    return kit.gds.vias[number - 1 + (1 if kit.layers.li else 0)]


# The sky130 case keeps the bare test ids it had before the second kit was drawn.
@pytest.fixture(scope="module", params=[pytest.param("sky130", id=pytest.HIDDEN_PARAM), "ihp-sg13g2"])
def drawn(request, tmp_path_factory):
    kit = get_kit(request.param)
    design = load_design(kit)
    layout = OpampLayout(design, kit)
    folder = tmp_path_factory.mktemp(f"opamp2s_{kit.short}")
    layout.write(folder)
    return layout, folder / "opamp2s.gds"


def _layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def _boxes(layout, cell, pair, recursive=False):
    """Merged shapes of one layer of a cell, as boxes in um."""
    index = layout.find_layer(*pair)
    if recursive:
        region = db.Region(cell.begin_shapes_rec(index))
    else:
        region = db.Region(cell.shapes(index))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


def _top_boxes(path, pair):
    layout = _layout(path)
    return _boxes(layout, layout.cell("opamp2s"), pair)


# floorplan

def test_every_device_is_placed_with_its_finger_count(drawn):
    layout, gds = drawn
    placement = layout.placement()
    assert sorted(placement) == sorted(TOPOLOGY)
    for name, device in layout.design.devices.items():
        assert len(placement[name]) == device.fingers, name
    report = (gds.parent / "opamp2s.placement").read_text()
    for name, device in layout.design.devices.items():
        assert any(line.split()[:3] == [name, next(plan.key for plan in GROUPS if name in plan.devices),
                                          str(device.fingers)] for line in report.splitlines()), name


def test_drawn_units_per_device_in_the_gds(drawn):
    layout, gds = drawn
    d = layout.design.devices
    expected = {
        "opamp2s_pair": {"n1": d["m1"].fingers, "out1": d["m2"].fingers},
        "opamp2s_load": {"n1": d["m3"].fingers, "out1": d["m4"].fingers},
        "opamp2s_bias": {"IBIAS": d["m8"].fingers, "tail": d["m5"].fingers, "OUT": d["m7"].fingers},
        "opamp2s_driver": {"OUT": d["m6"].fingers},
    }
    for cell, counts in expected.items():
        extraction = extract(layout.kit, gds, cell)
        found = {}
        for unit in extraction.units:
            if unit.is_dummy:
                continue
            names = {extraction.net_name(unit.nets[terminal]) for terminal in ("D", "S")}
            drain = next(name for name in names if name in counts)
            found[drain] = found.get(drain, 0) + 1
        assert found == counts, cell


@pytest.mark.parametrize("cell", ["opamp2s_pair", "opamp2s_load", "opamp2s_bias"])
def test_matched_groups_pass_the_layout_checks(drawn, cell):
    layout, gds = drawn
    lines = []
    run_checks(layout.kit, gds, cell=cell, required_dummies=2, out=lines.append)
    assert len(lines) == 3 and all("FAIL" not in line for line in lines)


def test_layout_is_drawn_from_the_schematics_own_design(drawn, tmp_path):
    layout, gds = drawn
    kit = layout.kit
    assert (gds.parent / "opamp2s.spice").read_text() == render_netlist(layout.design, kit)
    design = load_design(kit)
    assert OpampLayout(design, kit).design is design
    written = build(kit.name, tmp_path)
    netlist = tmp_path / "opamp2s" / kit.short / "opamp2s.spice"
    assert netlist in written
    assert netlist.read_text() == render_netlist(load_design(kit), kit)


def test_rows_fold_within_the_latch_up_reach():
    assert abba_rows(96, 4) == [list("ABBA" * 12)] * 4
    assert abba_rows(48, 4) == [list("ABBA" * 6)] * 4
    rows = abba_rows(96, 4)
    rows[0][0] = None
    assert rows[1][0] == "A"
    assert len(abba_rows(20, 4)) == 2
    with pytest.raises(KadriError, match="even finger count"):
        abba_rows(7, 4)
    grid = single_rows(230, 4)
    assert [len(row) for row in grid] == [58] * 4
    assert sum(letter == "A" for row in grid for letter in row) == 230
    assert grid[3][-1] is None and grid[2][0] is None and None not in grid[0]


# routing

def test_first_stage_outputs_and_inputs_are_routed_alike(drawn):
    layout, _ = drawn
    routes = layout.routes()
    for first, second in (("n1:pair-load", "out1:pair-load"), ("INN", "INP")):
        assert routes[first]["length"] == pytest.approx(routes[second]["length"], abs=0.001)
        assert routes[first]["vias"] == routes[second]["vias"]
    rows = len(layout.block.groups["pair"].array.rows) + len(layout.block.groups["load"].array.rows)
    assert routes["n1:pair-load"]["vias"] == rows


def test_route_lengths_against_the_drawn_wires(drawn):
    """The router's lengths of n1 and out1 against the met4 read back from the GDS:
    the n1 wire stands alone, and the out1 wire covers the same span before it
    turns to Cc and the M6 gates."""
    layout, gds = drawn
    wire = layout.wire_width
    source = _layout(gds)
    top = source.cell("opamp2s")
    met4 = db.Region(top.shapes(source.find_layer(*metal(layout.kit, 4)))).merged()
    cuts = db.Region(top.shapes(source.find_layer(*via(layout.kit, 3))))
    routes = layout.routes()
    x = {net: next(shape.rect.cx for shape in layout.block.shapes
                   if shape.route == f"{net}:pair-load" and shape.layer == "met4") for net in ("n1", "out1")}
    dbu = source.dbu

    def strip(net, y0=-1e4, y1=1e4):
        box = db.DBox(x[net] - wire / 2, y0, x[net] + wire / 2, y1).to_itype(dbu)
        return met4 & db.Region(box)

    middle = next(shape.rect.cy for shape in layout.block.shapes
                  if shape.route == "n1:pair-load" and shape.layer == "met4")
    n1 = next(polygon.bbox() for polygon in met4.each()
              if polygon.bbox().contains(db.DPoint(x["n1"], middle).to_itype(dbu)))
    assert n1.width() * dbu == pytest.approx(wire)
    length = n1.height() * dbu - wire
    assert length == pytest.approx(routes["n1:pair-load"]["length"], abs=0.001)
    assert length == pytest.approx(routes["out1:pair-load"]["length"], abs=0.001)
    out1 = strip("out1", n1.bottom * dbu, n1.top * dbu)
    assert out1.area() == n1.area()
    for net in ("n1", "out1"):
        inside = cuts & strip(net, n1.bottom * dbu, n1.top * dbu)
        assert inside.count() == routes[f"{net}:pair-load"]["vias"]


def test_equal_length_by_hand(drawn):
    """A hand calculation: both wires run from the lowest first-stage track of the
    pair to the highest of the load, read as met3 in the drawn subcells."""
    layout, gds = drawn
    source = _layout(gds)
    spans = []
    for key, cell in (("pair", "opamp2s_pair"), ("load", "opamp2s_load")):
        group = layout.block.groups[key]
        tracks = [box for box in _boxes(source, source.cell(cell), metal(layout.kit, 3), recursive=True)
                  if box.width() > 20 and box.height() == pytest.approx(0.5)]
        ys = sorted({round(box.center().y + group.y, 4) for box in tracks})
        spans.append(ys)
    pair_ys, load_ys = spans
    # the first-stage tracks sit next to the diffusion, so they are the
    # second and second-to-last of each row's four tracks (tail or VDD outside)
    by_hand = (load_ys[-2] - pair_ys[1])
    assert layout.routes()["n1:pair-load"]["length"] == pytest.approx(by_hand, abs=0.001)


def test_ports_are_labelled_on_metal_in_the_top_cell(drawn):
    layout, gds = drawn
    texts = {pair for datatypes in layout.kit.gds.texts for pair in datatypes}
    routing = {metal(layout.kit, 3)[0], metal(layout.kit, 4)[0]}
    layout = _layout(gds)
    top = layout.cell("opamp2s")
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels[shape.text_string] = (info.layer, info.datatype)
    assert sorted(labels) == sorted(["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"])
    assert all(layer in routing and (layer, datatype) in texts for layer, datatype in labels.values())


# bad input

RESISTOR_WIDTH = {"sky130": "0.35", "ihp-sg13g2": "0.5"}


@pytest.mark.parametrize("case, message", [
    ("missing_m5", "not a readable opamp2s design"),
    ("garbled_fingers", "m6 has '23O' fingers"),
    ("wide_rz", "only {width} um wide"),
    ("nokit", "is a design for nokit"),
])
def test_bad_design_fails_and_leaves_no_gds(kit, tmp_path, case, message):
    folder = CASES / ("opamp2s" if kit.short == "sky130" else f"opamp2s_{kit.short}")
    with pytest.raises(KadriError, match=message.format(width=RESISTOR_WIDTH[kit.name])):
        build(kit.name, tmp_path, folder / f"{case}.toml")
    assert not list(tmp_path.rglob("*.gds"))


def test_bias_counts_that_the_four_row_centroid_cannot_hold_fail(sg13g2, tmp_path):
    with pytest.raises(KadriError, match="cannot be drawn in 4 rows .*odd unit count"):
        build(sg13g2.name, tmp_path, CASES / "opamp2s_sg13g2" / "odd_bias.toml")
    assert not list(tmp_path.rglob("*.gds"))


def test_missing_design_file_fails(kit, tmp_path):
    with pytest.raises(KadriError, match="is missing"):
        build(kit.name, tmp_path, tmp_path / "absent.toml")
    assert not list(tmp_path.rglob("*.gds"))
