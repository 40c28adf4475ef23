import json
import math
import os
import random
from pathlib import Path

import klayout.db as db
import pytest

from gds_layers_sg13g2 import ACTIV, METAL1, METAL2, METAL4, NWELL, PSD, TOPMETAL2
from kadri.checks import ihp_rules
from kadri.checks.extract import CheckFailure
from kadri.errors import KadriError


def _gds(tmp_path, shapes, name="T"):
    """Write one cell of boxes given in um as (layer, (left, bottom, right, top)), in that order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        left, bottom, right, top = (round(value * 1000) for value in box)
        cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def _rule(path, name):
    return next(result for result in ihp_rules.measure(path) if result.rule == name)


def _tie(box):
    return [(ACTIV, box), (PSD, box)]


def _nplus(box):
    return [(ACTIV, box)]


# LU.b

@pytest.mark.parametrize("reach, failed", [(19.99, False), (20.01, True)])
def test_lu_b_limit(tmp_path, reach, failed):
    path = _gds(tmp_path, _tie((0, 0, 1, 10)) + _nplus((5, 0, 1 + reach, 10)))
    result = _rule(path, "LU.b")
    assert result.failed is failed
    assert result.worst == pytest.approx(reach, abs=1e-6)
    assert result.where[0] == pytest.approx(1 + reach, abs=1e-6)


@pytest.mark.parametrize("first", ["near", "far"])
def test_lu_b_worst_of_two(tmp_path, first):
    areas = {"near": _tie((0, 0, 1, 10)) + _nplus((5, 0, 23, 10)),
             "far": _tie((0, 100, 1, 110)) + _nplus((5, 100, 26, 110))}
    order = [first, "far" if first == "near" else "near"]
    result = _rule(_gds(tmp_path, areas[order[0]] + areas[order[1]]), "LU.b")
    assert result.failed
    assert result.worst == pytest.approx(25.0, abs=1e-6)
    assert result.where[0] == pytest.approx(26.0, abs=1e-6)
    assert 100 <= result.where[1] <= 110


def test_lu_b_inside_nwell_not_judged(tmp_path):
    path = _gds(tmp_path, _tie((0, 0, 1, 10)) + _nplus((50, 0, 60, 10)) + [(NWELL, (48, -2, 62, 12))])
    result = _rule(path, "LU.b")
    assert not result.failed
    assert result.worst is None
    assert "nothing to judge" in result.text


def test_lu_b_no_tie_fails(tmp_path):
    result = _rule(_gds(tmp_path, _nplus((0, 0, 2, 2))), "LU.b")
    assert result.failed
    assert "no pSD tie" in result.text


def test_lu_b_ring_ridge(tmp_path):
    # N+ filling a tie ring 30 um high: every point of its midline is 15 um from the ring
    ring = [(0, 0, 50, 1), (0, 31, 50, 32), (0, 0, 1, 32), (49, 0, 50, 32)]
    shapes = [shape for box in ring for shape in _tie(box)] + _nplus((1, 1, 49, 31))
    result = _rule(_gds(tmp_path, shapes), "LU.b")
    assert not result.failed
    assert result.worst == pytest.approx(15.0, abs=1e-6)
    assert result.where[1] == pytest.approx(16.0, abs=1e-6)


def test_lu_b_by_hand(tmp_path):
    path = _gds(tmp_path, _tie((0, 0, 2, 2)) + _nplus((8, 5, 15.3, 13.7)))
    result = _rule(path, "LU.b")
    assert result.worst == pytest.approx(math.hypot(15.3 - 2, 13.7 - 2), abs=1e-3)
    assert result.where == pytest.approx((15.3, 13.7), abs=1e-3)
    assert result.tie == pytest.approx((2, 2), abs=1e-3)
    assert not result.failed


# Wide-line spacing

def _pair(layer, width, space, run=5.0, neighbour=0.2, length=None):
    """A wide line and a narrow neighbour to its right over a run from y = 0."""
    length = max(length or 0, run + 2)
    return [(layer, (0, -1, width, length - 1)),
            (layer, (width + space, 0, width + space + neighbour, run))]


@pytest.mark.parametrize("space, failed", [(0.219, True), (0.221, False)])
def test_m1_e_space(tmp_path, space, failed):
    result = _rule(_gds(tmp_path, _pair(METAL1, 0.31, space)), "M1.e")
    assert result.failed is failed
    assert result.worst == pytest.approx(space, abs=1e-6)


def test_m1_e_line_of_0_30_is_not_wide(tmp_path):
    result = _rule(_gds(tmp_path, _pair(METAL1, 0.30, 0.219)), "M1.e")
    assert not result.failed
    assert result.worst is None
    assert "no line wider than 0.3 um" in result.text


@pytest.mark.parametrize("run, failed", [(0.99, False), (1.01, True)])
def test_m1_e_run(tmp_path, run, failed):
    result = _rule(_gds(tmp_path, _pair(METAL1, 0.31, 0.2, run=run)), "M1.e")
    assert result.failed is failed
    assert (result.worst is None) is not failed


@pytest.mark.parametrize("width, run, applies", [(10.01, 10.01, True), (9.99, 10.01, False), (10.01, 9.99, False)])
def test_mn_f_width_and_run(tmp_path, width, run, applies):
    results = {result.rule: result for result in ihp_rules.measure(_gds(tmp_path, _pair(METAL4, width, 0.5, run=run,
                                                                                     neighbour=0.3)))}
    assert results["M4.f"].failed is applies
    assert (results["M4.f"].worst is None) is not applies
    assert not results["M4.e"].failed


@pytest.mark.parametrize("width, failed", [(0.39, False), (0.40, True)])
def test_mn_e_width(tmp_path, width, failed):
    result = _rule(_gds(tmp_path, _pair(METAL2, width, 0.23)), "M2.e")
    assert result.failed is failed


@pytest.mark.parametrize("space, run, failed, applies", [(4.99, 51, True, True), (5.01, 51, False, True),
                                                         (4.99, 50, False, False)])
def test_tm2_br(tmp_path, space, run, failed, applies):
    result = _rule(_gds(tmp_path, _pair(TOPMETAL2, 5.01, space, run=run, neighbour=2.0)), "TM2.bR")
    assert result.failed is failed
    assert (result.worst is None) is not applies


@pytest.mark.parametrize("first", [0, 1])
def test_spacing_worst_of_two(tmp_path, first):
    lines = [_pair(METAL1, 0.5, 0.20), [(layer, (left, bottom + 50, right, top + 50))
                                        for layer, (left, bottom, right, top) in _pair(METAL1, 0.5, 0.15)]]
    result = _rule(_gds(tmp_path, lines[first] + lines[1 - first]), "M1.e")
    assert result.failed
    assert result.worst == pytest.approx(0.15, abs=1e-6)
    assert result.violations == 2


def test_spacing_both_lines_wide(tmp_path):
    result = _rule(_gds(tmp_path, _pair(METAL1, 0.5, 0.2, neighbour=0.5)), "M1.e")
    assert result.failed
    assert result.violations == 1


def test_spacing_notch(tmp_path):
    u_shape = [(METAL1, (0, 0, 1.0, 0.3)), (METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.9, 5))]
    result = _rule(_gds(tmp_path, u_shape), "M1.e")
    assert result.failed
    assert result.worst == pytest.approx(0.2, abs=1e-6)
    assert result.run == pytest.approx(4.7, abs=1e-6)


def test_spacing_shielded_line(tmp_path):
    # the far line is 0.52 um from the wide one, but the near line covers it
    lines = [(METAL1, (0, 0, 12, 30)), (METAL1, (12.18, 0, 12.34, 30)), (METAL1, (12.52, 0, 12.72, 30))]
    result = _rule(_gds(tmp_path, lines), "M1.f")
    assert result.worst == pytest.approx(0.18, abs=1e-6)
    assert result.violations == 1


def test_spacing_partly_shielded(tmp_path):
    # a 6 um line between them leaves two free runs of 12 um to the far line
    lines = [(METAL1, (0, 0, 12, 30)), (METAL1, (12.18, 12, 12.34, 18)), (METAL1, (12.52, 0, 12.72, 30))]
    result = _rule(_gds(tmp_path, lines), "M1.f")
    assert result.worst == pytest.approx(0.52, abs=1e-6)
    assert result.run == pytest.approx(12.0, abs=1e-6)
    assert result.violations == 2


def test_spacing_run_past_own_stub(tmp_path):
    # the stub on the wide line splits the facing gap into two runs of 0.8 um
    lines = [(METAL1, (0, 0, 0.5, 6)), (METAL1, (0.5, 2.9, 0.53, 3.1)), (METAL1, (0.71, 2.1, 0.91, 3.9))]
    result = _rule(_gds(tmp_path, lines), "M1.e")
    assert result.failed
    assert result.worst == pytest.approx(0.21, abs=1e-6)
    assert result.run == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("rule, layer, wide, neighbour", [
    ("M1.e", METAL1, (0, 0, 0.37, 6), (0.58, 1.25, 0.78, 4.05)),
    ("M2.e", METAL2, (0, 0, 0.5, 8), (0.73, 2.5, 0.93, 6.1)),
    ("M4.f", METAL4, (3, -2, 15.5, 20), (16.05, 1.5, 16.35, 14.75)),
    ("TM2.bR", TOPMETAL2, (0, 0, 7.2, 80), (11.85, 4.4, 13.85, 62.3)),
])
def test_spacing_by_hand(tmp_path, rule, layer, wide, neighbour):
    result = _rule(_gds(tmp_path, [(layer, wide), (layer, neighbour)]), rule)
    bottom = max(wide[1], neighbour[1])
    top = min(wide[3], neighbour[3])
    assert result.worst == pytest.approx(neighbour[0] - wide[2], abs=1e-3)
    assert result.run == pytest.approx(top - bottom, abs=1e-3)
    assert result.width == pytest.approx(wide[2] - wide[0], abs=1e-3)
    assert result.where == pytest.approx(((wide[2] + neighbour[0]) / 2, (bottom + top) / 2), abs=1e-3)
    assert result.failed is (result.worst < result.limit)


def test_rule_values_match_the_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "the test needs PDK_ROOT with ihp-sg13g2"
    deck = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    values = json.loads((deck / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert ihp_rules.TIE_REACH == values["LU_b"]
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule in ihp_rules.SPACING_RULES:
        key = keys.get(rule.name, "Mn_" + rule.name[-1])
        assert (rule.space, rule.width, rule.run) == (values[key], values[key + "_w"], values[key + "_cr"]), rule.name


# Inputs and exit codes

def test_clean_cell_passes(tmp_path, capsys):
    path = _gds(tmp_path, _tie((0, 0, 1, 10)) + _nplus((5, 0, 10, 10)) + _pair(METAL1, 0.31, 0.3))
    assert ihp_rules.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + len(ihp_rules.SPACING_RULES)
    assert lines[0].startswith("T LU.b: worst 9.000 um")


def test_violation_exits_1(tmp_path, capsys):
    path = _gds(tmp_path, _pair(METAL1, 0.31, 0.219))
    assert ihp_rules.main([str(path)]) == 1
    assert any(line.startswith("FAIL T M1.e: worst 0.219 um") for line in capsys.readouterr().out.splitlines())
    with pytest.raises(CheckFailure):
        ihp_rules.run(path, out=lambda line: None)


def test_missing_gds(tmp_path, capsys):
    assert ihp_rules.main([str(tmp_path / "none.gds")]) == 2
    assert "not there" in capsys.readouterr().err


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(2048))
    assert ihp_rules.main([str(path)]) == 2
    assert "cannot be read" in capsys.readouterr().err


def test_no_such_cell(tmp_path, capsys):
    path = _gds(tmp_path, _pair(METAL1, 0.31, 0.3))
    assert ihp_rules.main([str(path), "--cell", "other"]) == 2
    assert "no cell 'other'" in capsys.readouterr().err
    with pytest.raises(KadriError):
        ihp_rules.measure(path, cell="other")
