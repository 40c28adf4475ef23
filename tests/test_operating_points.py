import math

import pytest

from kadri.blocks.opamp2s import analysis
from kadri.blocks.opamp2s.design import load_design
from kadri.errors import KadriError
from kadri.kits import get_kit
from kadri.study.corners import crossings


def assert_same(grouped, single):
    assert grouped.corner.name == single.corner.name
    for name, quantities in single.device.items():
        for quantity, value in quantities.items():
            assert grouped.device[name][quantity] == pytest.approx(value, rel=1e-5, abs=1e-18), (
                single.corner.name, name, quantity)
    for node, value in single.node.items():
        assert grouped.node[node] == pytest.approx(value, rel=1e-6, abs=1e-9), (single.corner.name, node)
    for name in ("idd", "rz", "cc"):
        assert getattr(grouped, name) == pytest.approx(getattr(single, name), rel=1e-6), (single.corner.name, name)


def group_and_singles(kit, corners, folder):
    design = load_design(kit)
    grouped = analysis.group_operating_points(design, kit, corners, folder / "group")
    singles = [analysis.operating_point(design, kit, corner, folder / corner.name) for corner in corners]
    return grouped, singles


def test_one_run_of_an_ihp_sg13g2_group_reads_as_one_run_a_corner(tmp_path):
    # ss_hot, its crossings in temperature and supply, and the reference 20% low
    kit = get_kit("ihp-sg13g2")
    key = analysis.model_key(kit.corner("ss_hot"))
    group = [corner for corner in [*kit.corners, *crossings(kit)] if analysis.model_key(corner) == key]
    assert "ss_hot_ref_low" in [corner.name for corner in group] and len(group) >= 3
    grouped, singles = group_and_singles(kit, group, tmp_path)
    for first, second in zip(grouped, singles):
        assert_same(first, second)


def test_a_sky130_group_reads_as_one_run_a_corner(tmp_path):
    kit = get_kit("sky130")
    names = ("ss_cold_low_rchigh", "ss_hot_low_rchigh", "ss_hot_ref_low")
    corners = [corner for corner in crossings(kit) if corner.name in names]
    assert sorted(corner.name for corner in corners) == sorted(names)
    assert len({analysis.model_key(corner) for corner in corners}) == 1
    grouped, singles = group_and_singles(kit, corners, tmp_path)
    for first, second in zip(grouped, singles):
        assert_same(first, second)
    # the reference corner carries its own current
    assert not math.isclose(grouped[0].idd, grouped[2].idd, rel_tol=0.05)


def test_a_group_of_two_model_keys_is_refused():
    kit = get_kit("ihp-sg13g2")
    with pytest.raises(KadriError, match="one process and one passive corner"):
        analysis.group_deck(load_design(kit), kit, [kit.corner("tt"), kit.corner("ss_hot")])


def test_a_corner_parameter_the_deck_cannot_set_is_refused():
    import dataclasses
    kit = get_kit("ihp-sg13g2")
    corner = dataclasses.replace(kit.corner("tt"), params=(("rload", 1e3),))
    with pytest.raises(KadriError, match="cannot set rload"):
        analysis.group_deck(load_design(kit), kit, [corner])
