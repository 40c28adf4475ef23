import klayout.db as db
import pytest

from kadri import pair

# sky130 GDS numbers: drawing and label datatypes of each metal
METALS = {"li1": (67, 20, 5), "met1": (68, 20, 5), "met2": (69, 20, 5), "met3": (70, 20, 5)}


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_pair_labels_every_port_on_metal(tmp_path, sky130):
    cell = pair(kit="sky130", dev="nfet_01v8", w=4, l=1, fingers=8, pattern="ABBA", dummies=2, name="lab_pair")
    cell.write(tmp_path)
    layout = _read(tmp_path / "lab_pair.gds")
    tops = layout.top_cells()
    assert [top.name for top in tops] == ["lab_pair"]
    top = tops[0]

    found = {}
    for metal, (number, drawing, label) in METALS.items():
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
                                         ("pfet_01v8", 1.0), ("pfet_01v8", 2.0), ("pfet_01v8", 0.18)])
def test_generator_shape_matches_the_kit_model(tmp_path, sky130, dev, length):
    cell = pair(kit="sky130", dev=dev, w=1, l=length, pattern="ABBA", dummies=1, name="shape")
    cell.write(tmp_path)
    layout = _read(tmp_path / "shape.gds")
    units = [child for child in layout.top_cell().each_child_cell()]
    assert len(units) == 1
    unit = layout.cell(units[0])
    diff = db.Region(unit.begin_shapes_rec(layout.find_layer(65, 20))).bbox()
    metal = db.Region(unit.begin_shapes_rec(layout.find_layer(68, 20)))
    dbu = layout.dbu
    shape = cell.device.shape
    width = diff.width() * dbu
    assert width == pytest.approx(length + 2 * shape.sd_extension, abs=0.001)
    assert diff.height() * dbu == pytest.approx(0.5, abs=0.001)

    boxes = sorted((box.left * dbu - diff.left * dbu, box.bottom * dbu - diff.bottom * dbu,
                    box.right * dbu - diff.left * dbu, box.top * dbu - diff.bottom * dbu)
                   for box in (polygon.bbox() for polygon in metal.each()))
    gate = max(width - 2 * shape.gate_inset, shape.gate_min_width)
    expected = sorted([
        (shape.sd_inset, 0.0, shape.sd_inset + shape.sd_width, 0.5),
        (width - shape.sd_inset - shape.sd_width, 0.0, width - shape.sd_inset, 0.5),
        (width / 2 - gate / 2, 0.5 + shape.gate_y0, width / 2 + gate / 2, 0.5 + shape.gate_y1),
    ])
    assert boxes == [pytest.approx(box, abs=0.001) for box in expected]

    # every orientation lands its diffusion where the placer meant it
    top = layout.top_cell()
    drawn = sorted(tuple(round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
                   for box in (polygon.bbox() for polygon in
                               db.Region(top.begin_shapes_rec(layout.find_layer(65, 20))).each()))
    meant = sorted((round(unit_.diff.x0, 3), round(unit_.diff.y0, 3), round(unit_.diff.x1, 3), round(unit_.diff.y1, 3))
                   for unit_ in cell.array.layout.units)
    assert {unit_.orientation for unit_ in cell.array.layout.units} == {"0", "h", "v", "180"}
    assert drawn == meant


def test_magic_complaints_fail_the_run(tmp_path, sky130):
    from kadri import KadriError
    from kadri.layout.geometry import Rect
    from kadri.layout.magic import MagicScript, run_magic

    script = MagicScript("bad_layer")
    script.paint("nosuchlayer", Rect(0, 0, 1, 1))
    with pytest.raises(KadriError, match="Unrecognized layer"):
        run_magic(sky130, script.text(), tmp_path / "bad_layer.gds", "bad_layer")
    assert not (tmp_path / "bad_layer.gds").exists()

    script = MagicScript("loose_label")
    script.label("X", 5, 5, "metal3")
    with pytest.raises(KadriError, match="Moving label"):
        run_magic(sky130, script.text(), tmp_path / "loose_label.gds", "loose_label")


def test_magic_complaint_filter_reads_both_kinds_of_line():
    from kadri.layout.magic import complaints

    log = "Cell top couldn't be read\nCell other couldn't be read\nUnrecognized layer: x\nall fine\n"
    assert complaints(log, "top") == ["Cell other couldn't be read", "Unrecognized layer: x"]
    assert complaints("Cell top couldn't be read\nCreating new cell\n", "top") == []
