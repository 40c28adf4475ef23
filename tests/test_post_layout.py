from pathlib import Path

import pytest

from kadri.blocks.opamp2s.benches import FIGURES, render_bench
from kadri.blocks.opamp2s.design import load_design
from kadri.blocks.opamp2s.sizing import Sizer
from kadri.blocks.opamp2s.wiring import node_caps
from kadri.kits import get_kit
from kadri.spice.runner import Run, run_many

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "opamp2s.spice"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, sky130_extracted):
    """The committed sky130 design, its predictions with the wiring it carries,
    and the netlist that signoff extracts from its built layout."""
    sky130 = get_kit("sky130")
    design = load_design(sky130)
    folder = tmp_path_factory.mktemp("post_layout")
    sizer = Sizer(sky130, design.vdd, 2e-12, folder / "size", log=lambda text: None)
    ops, predicted = sizer.verify(design, "verify")
    return sky130, design, predicted, folder


def test_design_carries_the_wiring_of_its_own_layout(drawn):
    _, design, _, _ = drawn
    extracted = node_caps(EXTRACTED)
    assert set(design.wiring) == set(extracted)
    for node, value in extracted.items():
        assert design.wiring[node] == pytest.approx(value, rel=0.02, abs=0.5e-15), node


def test_loop_prediction_with_wiring_against_the_extracted_netlist(drawn):
    """R1 and R2 after extraction: the loop model with the design's wiring
    against the loop bench on the extracted netlist."""
    kit, design, predicted, folder = drawn
    deck = render_bench("loop", vcm=design.vcm, cl=design.cl, ibias=design.ibias)
    runs = [Run(name=f"{corner}/loop", folder=folder / corner, deck=deck, kit=kit, corner=kit.corner(corner),
                netlist=EXTRACTED, expect=FIGURES["loop"]) for corner in ("ss_hot", "ff_cold")]
    results = {result.name.split("/")[0]: result for result in run_many(runs, jobs=2)}
    for corner, result in results.items():
        assert result.ok, result.error
    ugb = results["ss_hot"].figures["ugb_mhz"]
    assert abs(predicted["ss_hot"]["ugb_mhz"] / ugb - 1) <= 0.15, (predicted["ss_hot"]["ugb_mhz"], ugb)
    pm = results["ff_cold"].figures["pm_deg"]
    assert abs(predicted["ff_cold"]["pm_deg"] - pm) <= 5, (predicted["ff_cold"]["pm_deg"], pm)


@pytest.mark.xfail(strict=True, reason="kadri:miss:sky130_slew")
def test_slew_stretch_row_after_extraction(drawn):
    kit, design, _, folder = drawn
    deck = render_bench("slew", vcm=design.vcm, cl=design.cl, ibias=design.ibias)
    run = Run(name="ss_hot/slew", folder=folder / "slew", deck=deck, kit=kit, corner=kit.corner("ss_hot"),
              netlist=EXTRACTED, expect=FIGURES["slew"])
    result = run_many([run], jobs=1)[0]
    assert result.ok, result.error
    assert result.figures["slew_vus"] >= 10
