import os
import re
import tempfile
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from kadri.errors import KadriError
from kadri.kits import get_kit
from kadri.views import PORTS
from kadri.views.build import places
from kadri.views.lef import make

ROOT = Path(__file__).resolve().parent.parent


def where_of(kit):
    where = places("opamp2s", kit, build=ROOT / "build")
    if not where.layout.is_file():
        pytest.fail(f"{where.layout} is not built; run make all first")
    return where


@pytest.fixture(scope="module", params=[pytest.param("sky130", id=pytest.HIDDEN_PARAM), "ihp-sg13g2"])
def built(request):
    kit = get_kit(request.param)
    where = where_of(kit)
    (path, text), = make("opamp2s", where).items()
    return kit, where, path, text


def pins_of(text):
    """Pin name -> [(layer, (x0, y0, x1, y1))], in the order written."""
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)$(.*?)^\s*END \1$", text, re.MULTILINE | re.DOTALL):
        pins[name] = shapes_of(body)
    return pins


def shapes_of(body):
    shapes = []
    layer = None
    for line in body.splitlines():
        found = re.match(r"\s*LAYER (\S+) ;", line)
        if found:
            layer = found[1]
        found = re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line)
        if found:
            shapes.append((layer, tuple(float(value) for value in found.groups())))
    return shapes


def obstructions_of(text):
    found = re.search(r"^\s*OBS$(.*?)^\s*END$", text, re.MULTILINE | re.DOTALL)
    return shapes_of(found[1]) if found else []


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("opamp2s")


def labels_of(kit, layout, top):
    """Port label -> (metal's LEF name, x, y) of the top cell."""
    labels = {}
    for name, (label, _) in zip(kit.lef_metals, kit.gds.texts):
        index = layout.find_layer(*label)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (name, shape.dtext.x, shape.dtext.y)
    return labels


def test_lef_has_exactly_the_six_pins_each_on_a_metal(built):
    kit, _, _, text = built
    pins = pins_of(text)
    assert list(pins) == list(PORTS)
    for name, shapes in pins.items():
        assert len(shapes) == 1, name
        assert shapes[0][0] in kit.lef_metals[1 if kit.layers.li else 0:], name


def test_each_pin_is_centred_on_its_label_on_the_labelled_metal(built):
    kit, where, _, text = built
    layout, top = read_gds(where.layout)
    labels = labels_of(kit, layout, top)
    for name, [(layer, (x0, y0, x1, y1))] in pins_of(text).items():
        assert (layer, pytest.approx((x0 + x1) / 2, abs=1e-3), pytest.approx((y0 + y1) / 2, abs=1e-3)) \
            == labels[name], name


def test_macro_size_and_origin_are_the_gds_bounding_box(built):
    _, where, _, text = built
    layout, top = read_gds(where.layout)
    box = top.dbbox()
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.MULTILINE)
    origin = re.search(r"^\s*ORIGIN (\S+) (\S+) ;", text, re.MULTILINE)
    assert float(size[1]) == pytest.approx(box.width(), abs=1e-3)
    assert float(size[2]) == pytest.approx(box.height(), abs=1e-3)
    assert float(origin[1]) == pytest.approx(-box.left, abs=1e-3)
    assert float(origin[2]) == pytest.approx(-box.bottom, abs=1e-3)


def test_obstructions_are_on_the_kit_metals(built):
    kit, _, _, text = built
    shapes = obstructions_of(text)
    assert len(shapes) > 100
    assert {layer for layer, _ in shapes} <= set(kit.lef_metals)


def test_every_metal_shape_lies_under_a_pin_or_an_obstruction(built):
    kit, where, _, text = built
    layout, top = read_gds(where.layout)
    drawn = {}
    for layer, rect in [shape for shapes in pins_of(text).values() for shape in shapes] + obstructions_of(text):
        drawn.setdefault(layer, db.Region()).insert(db.DBox(*rect).to_itype(layout.dbu))
    for name, conductor in zip(kit.lef_metals, kit.gds.conductors):
        index = layout.find_layer(*conductor)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        left = metal - drawn.get(name, db.Region())
        assert left.is_empty(), f"{name}: {left.count()} pieces outside every PIN and OBS, first {left[0].bbox()}"


def test_lef_is_written_under_the_kit_views_folder_and_says_it_is_generated(built):
    kit, _, path, text = built
    assert path == Path("views") / "opamp2s" / kit.short / "opamp2s.lef"
    assert text.startswith("# ") and "kadri views" in text.splitlines()[0]
    assert re.search(r"^MACRO opamp2s$", text, re.MULTILINE)


def test_two_builds_give_the_same_text(built):
    kit, where, _, text = built
    (_, again), = make("opamp2s", where).items()
    assert again == text
    assert str(ROOT) not in text
    assert tempfile.gettempdir() not in text


def test_missing_gds_fails_with_a_clear_message(tmp_path, kit):
    where = replace(places("opamp2s", kit), layout=tmp_path / "opamp2s.gds")
    with pytest.raises(KadriError, match=r"layout .*opamp2s\.gds is missing; build it first"):
        make("opamp2s", where)


def test_garbled_gds_fails(tmp_path, kit):
    gds = tmp_path / "opamp2s.gds"
    gds.write_text("not a stream file\n")
    where = replace(places("opamp2s", kit), layout=gds)
    with pytest.raises(KadriError, match="cannot be read"):
        make("opamp2s", where)


def test_label_away_from_its_pin_fails(tmp_path, kit):
    layout, top = read_gds(where_of(kit).layout)
    moved = 0
    for label, _ in kit.gds.texts:
        index = layout.find_layer(*label)
        if index is None:
            continue
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == "INP":
                shape.text = shape.text.moved(0, round(0.5 / layout.dbu))
                moved += 1
    assert moved == 1
    gds = tmp_path / "opamp2s.gds"
    layout.write(str(gds))
    where = replace(places("opamp2s", kit), layout=gds)
    with pytest.raises(KadriError, match="port INP .* is labelled at .*the GDS is out of date"):
        make("opamp2s", where)


def test_magic_failure_fails(tmp_path, kit, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text("#!/bin/sh\necho 'magic: simulated crash' >&2\nexit 1\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(KadriError, match=r"magic failed to write the LEF of opamp2s \(exit 1\)"):
        make("opamp2s", where_of(kit))
