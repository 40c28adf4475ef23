import klayout.db as db
import pytest

from gds_layers_sg13g2 import ACTIV, NWELL, PSD, diffusions
from kadri import pair

# GDS numbers: drawing and label datatypes of each metal, and the diffusion
METALS = {
    "sky130": {"li1": (67, 20, 5), "met1": (68, 20, 5), "met2": (69, 20, 5), "met3": (70, 20, 5)},
    "ihp-sg13g2": {"met1": (8, 0, 25), "met2": (10, 0, 25), "met3": (30, 0, 25)},
}
DIFF = {"sky130": (65, 20), "ihp-sg13g2": ACTIV}
UNIT = {"sky130": 0.5, "ihp-sg13g2": 2.0}
NMOS = {"sky130": "nfet_01v8", "ihp-sg13g2": "sg13_lv_nmos"}
KIT_OF = {"nfet_01v8": "sky130", "pfet_01v8": "sky130", "sg13_lv_nmos": "ihp-sg13g2", "sg13_lv_pmos": "ihp-sg13g2"}



def _diffusions(layout, cell, kit_name):
    def region(pair):
        index = layout.find_layer(*pair)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    if kit_name == "sky130":
        return region(DIFF["sky130"])
    # the guard ring is Activ as well on this kit
    return diffusions(region(ACTIV), region(PSD), region(NWELL))


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_pair_labels_every_port_on_metal(tmp_path, kit):
    cell = pair(kit=kit.name, dev=NMOS[kit.name], w=8 * UNIT[kit.name], l=1, fingers=8, pattern="ABBA", dummies=2,
                name="lab_pair")
    cell.write(tmp_path)
    layout = _read(tmp_path / "lab_pair.gds")
    tops = layout.top_cells()
    assert [top.name for top in tops] == ["lab_pair"]
    top = tops[0]

    found = {}
    for metal, (number, drawing, label) in METALS[kit.name].items():
        label_layer = layout.find_layer(number, label)
        if label_layer is None:
            continue
        region = db.Region(top.begin_shapes_rec(layout.find_layer(number, drawing)))
        for shape in top.shapes(label_layer).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            on_metal = not region.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()
            found[shape.text_string] = (metal, on_metal)
    assert set(found) == {"DA", "DB", "GA", "GB", "S", "VSS"}
    assert all(on_metal for _, on_metal in found.values()), found
    assert all(metal.startswith("met") for metal, _ in found.values())


@pytest.mark.parametrize("dev, length", [("nfet_01v8", 1.0), ("nfet_01v8", 0.5), ("nfet_01v8", 0.15),
                                         ("pfet_01v8", 1.0), ("pfet_01v8", 2.0), ("pfet_01v8", 0.18),
                                         ("sg13_lv_nmos", 1.0), ("sg13_lv_nmos", 0.13),
                                         ("sg13_lv_pmos", 2.0), ("sg13_lv_pmos", 0.2)])
def test_generator_shape_matches_the_kit_model(tmp_path, request, dev, length):
    kit_name = KIT_OF[dev]
    request.getfixturevalue("sky130" if kit_name == "sky130" else "sg13g2")
    unit_width = UNIT[kit_name]
    cell = pair(kit=kit_name, dev=dev, w=2 * unit_width, l=length, pattern="ABBA", dummies=1, name="shape")
    cell.write(tmp_path)
    layout = _read(tmp_path / "shape.gds")
    units = [child for child in layout.top_cell().each_child_cell()]
    assert len(units) == 1
    unit = layout.cell(units[0])
    diff = db.Region(unit.begin_shapes_rec(layout.find_layer(*DIFF[kit_name]))).bbox()
    metal = db.Region(unit.begin_shapes_rec(layout.find_layer(*METALS[kit_name]["met1"][:2])))
    dbu = layout.dbu
    shape = cell.device.shape
    width = diff.width() * dbu
    assert width == pytest.approx(length + 2 * shape.sd_extension, abs=0.001)
    assert diff.height() * dbu == pytest.approx(unit_width, abs=0.001)

    boxes = sorted((box.left * dbu - diff.left * dbu, box.bottom * dbu - diff.bottom * dbu,
                    box.right * dbu - diff.left * dbu, box.top * dbu - diff.bottom * dbu)
                   for box in (polygon.bbox() for polygon in metal.each()))
    gate = max(width - 2 * shape.gate_inset, shape.gate_min_width)
    expected = sorted([
        (shape.sd_inset, shape.sd_end, shape.sd_inset + shape.sd_width, unit_width - shape.sd_end),
        (width - shape.sd_inset - shape.sd_width, shape.sd_end, width - shape.sd_inset, unit_width - shape.sd_end),
        (width / 2 - gate / 2, unit_width + shape.gate_y0, width / 2 + gate / 2, unit_width + shape.gate_y1),
    ])
    assert boxes == [pytest.approx(box, abs=0.001) for box in expected]

    # every orientation lands its diffusion where the placer meant it
    top = layout.top_cell()
    drawn = sorted(tuple(round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
                   for box in (polygon.bbox() for polygon in _diffusions(layout, top, kit_name).each()))
    meant = sorted((round(unit_.diff.x0, 3), round(unit_.diff.y0, 3), round(unit_.diff.x1, 3), round(unit_.diff.y1, 3))
                   for unit_ in cell.array.layout.units)
    assert {unit_.orientation for unit_ in cell.array.layout.units} == {"0", "h", "v", "180"}
    assert drawn == meant


def test_magic_complaints_fail_the_run(tmp_path, kit):
    from kadri import KadriError
    from kadri.layout.geometry import Rect
    from kadri.layout.magic import MagicScript, run_magic

    script = MagicScript("bad_layer")
    script.paint("nosuchlayer", Rect(0, 0, 1, 1))
    with pytest.raises(KadriError, match="Unrecognized layer"):
        run_magic(kit, script.text(), tmp_path / "bad_layer.gds", "bad_layer")
    assert not (tmp_path / "bad_layer.gds").exists()

    script = MagicScript("loose_label")
    script.label("X", 5, 5, "metal3")
    with pytest.raises(KadriError, match="Moving label"):
        run_magic(kit, script.text(), tmp_path / "loose_label.gds", "loose_label")


def test_magic_complaint_filter_reads_both_kinds_of_line():
    from kadri.layout.magic import complaints

    log = "Cell top couldn't be read\nCell other couldn't be read\nUnrecognized layer: x\nall fine\n"
    assert complaints(log, "top") == ["Cell other couldn't be read", "Unrecognized layer: x"]
    assert complaints("Cell top couldn't be read\nCreating new cell\n", "top") == []
