import shutil
import subprocess
from pathlib import Path

import pytest

from kadri.blocks.opamp2s.wiring import load, node_caps, read
from kadri.errors import KadriError

CASES = Path(__file__).parent / "cases" / "wiring"
ROOT = Path(__file__).resolve().parent.parent


def test_totals_of_every_net_by_hand():
    totals, pairs = read(CASES / "small.spice")
    # out1: 10 + 2 + 4.5 + 3 + 50 fF over its pieces, the resistor left out
    assert totals["out1"] == pytest.approx(69.5e-15, rel=1e-9, abs=0)
    assert totals["OUT"] == pytest.approx(104.5e-15, rel=1e-9, abs=0)
    assert totals["cz"] == pytest.approx(56e-15, rel=1e-9, abs=0)
    assert pairs[("OUT", "out1")] == pytest.approx(4.5e-15, rel=1e-9, abs=0)


def test_node_caps_split_ground_and_coupling():
    caps = node_caps(CASES / "small.spice")
    assert caps["out1"] == pytest.approx(12e-15, rel=1e-9, abs=0)
    assert caps["OUT"] == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert caps["n1"] == pytest.approx(0.0, abs=1e-21)
    assert caps["out1-OUT"] == pytest.approx(4.5e-15, rel=1e-9, abs=0)
    assert caps["out1-cz"] == pytest.approx(50e-15, rel=1e-9, abs=0)
    assert caps["n1-out1"] == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert "tail-OUT" not in caps


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "is not a number"),
    ("bare.spice", "holds no subcircuit"),
    ("absent.spice", "is not there"),
])
def test_bad_netlists_fail(case, message):
    with pytest.raises(KadriError, match=message):
        read(CASES / case)


def test_a_node_without_capacitance_fails(tmp_path):
    text = (CASES / "small.spice").read_text().replace("C5 tail VSS 7f\n", "")
    path = tmp_path / "no_tail.spice"
    path.write_text(text)
    with pytest.raises(KadriError, match="no capacitance on tail"):
        node_caps(path)


def test_an_estimate_is_read_in_femtofarads():
    caps = load(CASES / "provisional.toml")
    assert caps["out1"] == pytest.approx(500e-15, rel=1e-9, abs=0)
    assert caps["out1-cz"] == pytest.approx(70e-15, rel=1e-9, abs=0)
    assert len(caps) == 9


@pytest.mark.parametrize("text, message", [
    ((CASES / "garbled.toml").read_text(), "OUT = 'four hundred' is not a capacitance in fF"),
    ('[wiring]\n"vdd" = 10\n', "'vdd' is neither a node"),
    ('[wiring]\n"out1-out1" = 10\n', "'out1-out1' is neither a node"),
    ('[wiring]\n"tail" = -5\n', "is not a capacitance in fF"),
    ('[wiring\n"tail" = 5\n', "is not readable TOML"),
    ('[nodes]\n"tail" = 5\n', "has no \\[wiring\\] table"),
])
def test_a_garbled_estimate_fails(tmp_path, text, message):
    path = tmp_path / "estimate.toml"
    path.write_text(text)
    with pytest.raises(KadriError, match=message):
        load(path)


def test_a_missing_estimate_fails(tmp_path):
    with pytest.raises(KadriError, match="wiring file .* is not there"):
        load(tmp_path / "none.toml")


def test_bottom_plate_to_substrate_by_hand(sky130, sky130_extracted):
    """The extracted capacitance of Cc's bottom plate (cz) to VSS against the
    plate's area and perimeter times the kit's third-metal coefficients
    (12.37 aF/um2 and 40.99 aF/um in its Magic technology)."""
    totals, pairs = read(sky130_extracted)
    extracted = pairs[("VSS", "cz")]

    from kadri.blocks.opamp2s.design import load_design
    design = load_design(sky130)
    x0, y0, x1, y1 = sky130.passive_box("cap_bottom", design.cc_side)
    area = (x1 - x0) * (y1 - y0)
    perimeter = 2 * ((x1 - x0) + (y1 - y0))
    by_hand = area * 12.37e-18 + perimeter * 40.99e-18
    assert extracted == pytest.approx(by_hand, rel=0.25, abs=0)


def test_sg13g2_bottom_plate_to_substrate_by_hand(sg13g2, sg13g2_extracted):
    """The same on ihp-sg13g2, where Cc's bottom plate is Metal5
    (7.136 aF/um2 and 27.527 aF/um in its Magic technology)."""
    from kadri.blocks.opamp2s.design import load_design
    totals, pairs = read(sg13g2_extracted)
    design = load_design(sg13g2)
    by_hand = _plates(sg13g2, design, 7.136e-18, 27.527e-18)
    assert pairs[("VSS", "cz")] == pytest.approx(by_hand, rel=0.25, abs=0)


def _plates(kit, design, area, perimeter):
    """Bottom plates to the substrate; a second plate abuts the first, so
    their bottom plates are one rectangle."""
    x0, y0, x1, y1 = kit.passive_box("cap_bottom", design.cc_side)
    width, height = design.cc_plates * (x1 - x0), y1 - y0
    return width * height * area + 2 * (width + height) * perimeter


def test_floorplan_estimate_of_the_bottom_plate_by_hand(sg13g2):
    """cz is the bottom plates and one short Metal5 wire to Rz, so its estimate
    is the plates' area and perimeter to the substrate and a little more."""
    from kadri.blocks.opamp2s.design import load_design
    from kadri.blocks.opamp2s.wiring import estimate
    design = load_design(sg13g2)
    plate = _plates(sg13g2, design, 7.136e-18, 27.527e-18)
    caps = estimate(design, sg13g2)
    assert plate < caps["cz"] + caps.get("out1-cz", 0.0) < 1.2 * plate


def test_floorplan_estimate_against_the_extraction(sg13g2, sg13g2_extracted):
    """Each node's total of the estimate within a third of Magic's, which
    catches a coefficient or unit off by a factor of two."""
    from kadri.blocks.opamp2s.design import load_design
    from kadri.blocks.opamp2s.wiring import NODES, estimate

    def totals(caps):
        result = {node: caps[node] for node in NODES}
        for key, value in caps.items():
            if "-" in key:
                for node in key.split("-"):
                    result[node] += value
        return result

    estimated = totals(estimate(load_design(sg13g2), sg13g2))
    extracted = totals(node_caps(sg13g2_extracted))
    for node in NODES:
        assert estimated[node] == pytest.approx(extracted[node], rel=0.35, abs=0), node


def test_a_kit_without_wiring_coefficients_has_no_estimate(sky130):
    from kadri.blocks.opamp2s.design import load_design
    from kadri.blocks.opamp2s.wiring import estimate
    with pytest.raises(KadriError, match="no wiring coefficients"):
        estimate(load_design(sky130), sky130)
