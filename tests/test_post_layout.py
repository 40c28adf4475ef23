import pytest

from kadri.blocks.opamp2s.benches import FIGURES, render_bench
from kadri.blocks.opamp2s.design import load_design
from kadri.blocks.opamp2s.wiring import node_caps
from kadri.kits import get_kit
from kadri.spice.runner import Run, run_many


# The sky130 case keeps the bare test ids it had before the second kit was drawn.
@pytest.fixture(scope="module", params=[pytest.param("sky130", id=pytest.HIDDEN_PARAM), "ihp-sg13g2"])
def drawn(request, tmp_path_factory, at_every_corner):
    """The committed design, its predictions with the wiring it carries, and
    the netlist that signoff extracts from its built layout."""
    kit = get_kit(request.param)
    extracted = request.getfixturevalue(f"{kit.short}_extracted")
    design = load_design(kit)
    folder = tmp_path_factory.mktemp(f"post_layout_{kit.short}")
    return kit, design, at_every_corner(request.param).predicted(wiring=True), folder, extracted


def test_design_carries_the_wiring_of_its_own_layout(drawn):
    _, design, _, _, netlist = drawn
    extracted = node_caps(netlist)
    assert set(design.wiring) == set(extracted)
    for node, value in extracted.items():
        assert design.wiring[node] == pytest.approx(value, rel=0.02, abs=0.5e-15), node


def test_loop_prediction_with_wiring_against_the_extracted_netlist(drawn):
    """R1 and R2 after extraction: the loop model with the design's wiring
    against the loop bench on the extracted netlist."""
    kit, design, predicted, folder, netlist = drawn
    deck = render_bench("loop", vcm=design.vcm, cl=design.cl, ibias=design.ibias)
    runs = [Run(name=f"{corner}/loop", folder=folder / corner, deck=deck, kit=kit, corner=kit.corner(corner),
                netlist=netlist, expect=FIGURES["loop"]) for corner in ("ss_hot", "ff_cold")]
    results = {result.name.split("/")[0]: result for result in run_many(runs, jobs=2)}
    for corner, result in results.items():
        assert result.ok, result.error
    ugb = results["ss_hot"].figures["ugb_mhz"]
    assert abs(predicted["ss_hot"]["ugb_mhz"] / ugb - 1) <= 0.15, (predicted["ss_hot"]["ugb_mhz"], ugb)
    pm = results["ff_cold"].figures["pm_deg"]
    assert abs(predicted["ff_cold"]["pm_deg"] - pm) <= 5, (predicted["ff_cold"]["pm_deg"], pm)


SLEW_MISS = {"sky130": "kadri:miss:sky130_slew"}


def test_slew_stretch_row_after_extraction(drawn, request):
    kit, design, _, folder, netlist = drawn
    # a stretch row, so signoff only prints it; a miss is listed here instead
    if kit.name in SLEW_MISS:
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=SLEW_MISS[kit.name]))
    deck = render_bench("slew", vcm=design.vcm, cl=design.cl, ibias=design.ibias)
    run = Run(name="ss_hot/slew", folder=folder / "slew", deck=deck, kit=kit, corner=kit.corner("ss_hot"),
              netlist=netlist, expect=FIGURES["slew"])
    result = run_many([run], jobs=1)[0]
    assert result.ok, result.error
    assert result.figures["slew_vus"] >= 10


def test_slew_stretch_row_at_the_kept_reference_corner(sg13g2, sg13g2_extracted, tmp_path, request):
    """The ihp-sg13g2 configuration keeps ss_hot with the reference 20% low, where
    the tail carries a fifth less current and the slew rate falls with it."""
    from kadri.study.corners import crossing
    request.node.add_marker(pytest.mark.xfail(strict=True, reason="kadri:miss:sg13g2_slew_reference_low"))
    design = load_design(sg13g2)
    deck = render_bench("slew", vcm=design.vcm, cl=design.cl, ibias=design.ibias)
    run = Run(name="ss_hot_ref_low/slew", folder=tmp_path / "slew", deck=deck, kit=sg13g2,
              corner=crossing(sg13g2, "ss_hot_ref_low"), netlist=sg13g2_extracted, expect=FIGURES["slew"])
    result = run_many([run], jobs=1)[0]
    assert result.ok, result.error
    assert result.figures["slew_vus"] >= 10
