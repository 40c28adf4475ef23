import copy

import pytest

from kadri import KadriError
from kadri.blocks.opamp2s import sizing
from kadri.blocks.opamp2s.design import load_design, spice_number
from kadri.kits import get_kit
from kadri_cli import run_kadri


def _figures(**changes):
    figures = {"vos_sigma_mv": 1.0, "vos_sys_mv": 0.1, "pm_deg": 70.0, "ugb_mhz": 15.0, "gain_db": 70.0,
               "cmrr_db": 75.0, "idd_ua": 92.0, "icmr_lo_v": 0.8, "icmr_hi_v": 1.3,
               "margins": {name: 0.3 for name in ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8")}}
    figures.update(changes)
    return figures


def _predictions(corner=None, **changes):
    names = ("tt", "ss_hot", "ff_cold", "sf", "fs")
    return {name: _figures(**(changes if name == corner else {})) for name in names}


def test_every_target_met():
    assert sizing.unmet(_predictions(), sizing.TARGETS) == []


@pytest.mark.parametrize("corner, changes, item", [
    ("ss_hot", {"ugb_mhz": 11.99}, "ugb_mhz@ss_hot"),
    ("ff_cold", {"pm_deg": 64.99}, "pm_deg@ff_cold"),
    ("ss_hot", {"gain_db": 62.99}, "gain_db@ss_hot"),
    ("fs", {"cmrr_db": 65.99}, "cmrr_db@fs"),
    ("sf", {"vos_sigma_mv": 1.401}, "vos_sigma_mv@sf"),
    ("tt", {"vos_sys_mv": -0.501}, "vos_sys_mv@tt"),
    ("ff_cold", {"idd_ua": 100.01}, "idd_ua@ff_cold"),
    ("tt", {"pm_deg": 59.99}, "pm_deg@tt"),
])
def test_a_target_just_past_reach_is_unmet(corner, changes, item):
    assert item in sizing.unmet(_predictions(corner, **changes), sizing.TARGETS)


@pytest.mark.parametrize("corner, changes", [
    ("ss_hot", {"ugb_mhz": 12.0}), ("ff_cold", {"pm_deg": 65.0}), ("ss_hot", {"gain_db": 63.0}),
    ("fs", {"cmrr_db": 66.0}), ("sf", {"vos_sigma_mv": 1.4}), ("ff_cold", {"idd_ua": 100.0}),
])
def test_a_target_just_reached_is_met(corner, changes):
    assert sizing.unmet(_predictions(corner, **changes), sizing.TARGETS) == []


def test_a_tail_margin_just_under_50_mv_is_unmet_and_the_diode_is_exempt():
    predictions = _predictions()
    predictions["ss_hot"]["margins"]["m5"] = 0.0499
    predictions["tt"]["margins"]["m8"] = 0.0
    assert sizing.unmet(predictions, sizing.TARGETS) == ["margin_m5@ss_hot"]


@pytest.mark.parametrize("first, second", [(0.70, 0.85), (0.85, 0.70)])
def test_the_window_takes_the_highest_bottom_and_the_lowest_top(first, second):
    sizer = object.__new__(sizing.Sizer)
    predictions = _predictions()
    predictions["tt"]["icmr_lo_v"], predictions["sf"]["icmr_lo_v"] = first, second
    predictions["tt"]["icmr_hi_v"], predictions["fs"]["icmr_hi_v"] = first + 0.6, second + 0.6
    low, high = sizing.Sizer.window(sizer, predictions)
    assert low == pytest.approx(0.85 + sizing.TAIL_MARGIN)
    assert high == pytest.approx(1.30 - sizing.TAIL_MARGIN)


@pytest.mark.parametrize("best", [0.92, 1.02])
def test_the_common_mode_is_chosen_from_the_least_cmrr_not_the_middle(best, monkeypatch):
    """A stand-in operating point whose CMRR peaks at one common mode, at one
    crossing only; the choice must follow it, and skip a step that crushes the tail."""
    from types import SimpleNamespace
    from kadri.kits.base import Corner

    sizer = object.__new__(sizing.Sizer)
    sizer.targets = dict(sizing.TARGETS)
    sizer.corners = [Corner("tt", "tt", 1.8, 27), Corner("sf_cold_low", "sf", 1.62, -40),
                     Corner("sf_cold_low_rclow", "sf", 1.62, -40, res="low", cap="low")]
    runs = []

    def operating_points(design, corners, tag):
        runs.append([corner.name for corner in corners])
        return [SimpleNamespace(corner=corner, vcm=design.vcm) for corner in corners]

    def predict(op, sigma):
        figures = _figures(cmrr_db=75.0)
        if op.corner.name == "sf_cold_low":
            figures["cmrr_db"] = 70.0 - 200 * abs(op.vcm - best)
        if op.vcm < 0.905:
            figures["margins"] = dict(figures["margins"], m5=0.04)
        return figures

    sizer.operating_points = operating_points
    monkeypatch.setattr(sizing.analysis, "predict", predict)
    design = SimpleNamespace(vcm=1.075)
    predictions = {"tt": _figures(icmr_lo_v=0.85, icmr_hi_v=1.20)}
    vcm, low, high, scores = sizing.Sizer.choose_vcm(sizer, design, predictions, "t")
    assert vcm == pytest.approx(best)
    assert (low, high) == (pytest.approx(0.90), pytest.approx(1.15))
    assert scores[0.9] < -900                       # the tail below its margin
    assert design.vcm == 1.075                      # left as it was
    # the passive corners share their operating point
    assert all(names == ["tt", "sf_cold_low"] for names in runs)


def test_targets_are_judged_at_their_worst_crossing():
    predictions = _predictions()
    predictions["ss_hot_low_rclow"] = _figures(pm_deg=64.0)
    predictions["sf_cold_low"] = _figures(cmrr_db=65.0, pm_deg=64.5)
    assert sizing.unmet(predictions, sizing.TARGETS) == ["pm_deg@ss_hot_low_rclow", "cmrr_db@sf_cold_low"]


@pytest.mark.parametrize("first, second", [(64.0, 64.5), (64.5, 64.0)])
def test_the_worst_of_two_crossings_is_named_in_either_order(first, second):
    predictions = _predictions()
    predictions["tt_hot_low_rclow"] = _figures(pm_deg=first)
    predictions["ss_hot_low_rclow"] = _figures(pm_deg=second)
    worst = "tt_hot_low_rclow" if first < second else "ss_hot_low_rclow"
    assert sizing.unmet(predictions, sizing.TARGETS) == [f"pm_deg@{worst}"]


def test_the_current_target_scales_with_the_reference_of_a_crossing():
    predictions = _predictions()
    predictions["ff_cold_ref_high"] = _figures(idd_ua=119.9, ibias=6e-6)
    assert sizing.unmet(predictions, sizing.TARGETS) == []
    predictions["ff_cold_ref_high"]["idd_ua"] = 120.1
    assert sizing.unmet(predictions, sizing.TARGETS) == ["idd_ua@ff_cold_ref_high"]


def test_the_offset_sigma_is_judged_at_the_locked_corners_only():
    predictions = _predictions()
    predictions["sf_cold_low"] = _figures(vos_sigma_mv=1.6)
    assert sizing.unmet(predictions, sizing.TARGETS) == []


@pytest.mark.parametrize("text, unit, value", [("2p", "F", 2e-12), ("2pF", "F", 2e-12), ("1.8", "V", 1.8),
                                               ("5u", "A", 5e-6), (1.2, "V", 1.2)])
def test_spice_numbers(text, unit, value):
    assert spice_number(text, unit, "x") == pytest.approx(value)


@pytest.mark.parametrize("text", ["2q", "2 q", "abc", "", "nan", "inf", "2x", "1.8A"])
def test_garbled_numbers_fail(text):
    with pytest.raises(KadriError):
        spice_number(text, "F" if text != "1.8A" else "V", "load")


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit", "--vdd", "1.8", "--cl", "2p"], "not installed"),
    (["--kit", "sky130", "--vdd", "1.8", "--cl", "0"], "above zero"),
    (["--kit", "sky130", "--vdd", "1.8", "--cl=-2p"], "above zero"),
    (["--kit", "sky130", "--vdd", "1.8", "--cl", "2q"], "not a value in F"),
    (["--kit", "sky130", "--vdd", "3.3", "--cl", "2p"], "rating"),
    (["--kit", "sky130", "--vdd", "1.81", "--cl", "2p"], "rating"),
    (["--kit", "ihp-sg13g2", "--vdd", "1.8", "--cl", "2p"], "rating"),
    (["--kit", "sky130", "--vdd", "abc", "--cl", "2p"], "not a number"),
    (["--kit", "sky130", "--vdd", "1.8", "--target", "gain=70"], "NAME=VALUE"),
    (["--kit", "ihp-sg13g2", "--vdd", "1.2", "--wiring", "tests/cases/wiring/garbled.toml"], "not a capacitance in fF"),
    (["--kit", "ihp-sg13g2", "--vdd", "1.2", "--wiring", "tests/cases/wiring/none.toml"], "is not there"),
    (["--kit", "ihp-sg13g2", "--vdd", "1.2", "--wiring", "tests/cases/wiring/small.spice"],
     "holds no sg13_lv_nmos, so it is not a netlist of kit ihp-sg13g2"),
])
def test_bad_input_fails_and_leaves_designs_unchanged(tmp_path, arguments, message):
    out = tmp_path / "designs" / "opamp2s.toml"
    out.parent.mkdir()
    out.write_text("previous design\n")
    result = run_kadri("size", "opamp2s", *arguments, "--out", str(out))
    assert result.returncode != 0
    assert message in result.stderr
    assert out.read_text() == "previous design\n"


def test_an_unmet_target_is_printed_with_its_best_figure(tmp_path, monkeypatch):
    kit = get_kit("sky130")
    design = load_design(kit)
    predictions = _predictions("ss_hot", gain_db=61.25)
    for figures in predictions.values():
        figures.update(gain1_db=30.0, gain2_db=31.25, slew_vus=12.0, cc_pf=1.8, rz_kohm=4.0,
                       ratios={"m4": 0.0, "m5": -0.04, "m7": 0.04})

    class Quick(sizing.Sizer):
        def search(self, vcm):
            return sizing.Candidate(copy.deepcopy(design), {}, -0.1, 1.0)

        def refine(self, chosen):
            missed = sizing.unmet(predictions, self.targets)
            return chosen, [(sizing.summary(chosen), missed, predictions)]

    monkeypatch.setattr(sizing, "Sizer", Quick)
    lines = []
    out = tmp_path / "opamp2s.toml"
    _, _, missed = sizing.size(kit, "1.8", "2p", command="kadri size opamp2s --kit sky130", out=out,
                               folder=tmp_path / "work", log=lines.append)
    assert missed == ["gain_db@ss_hot"]
    assert "size: UNMET gain_db at ss_hot: best figure 61.250" in lines
    assert out.read_text().startswith("# Generated by `kadri size opamp2s --kit sky130`")
    assert "unmet gain_db@ss_hot" in out.read_text()


def test_a_garbled_design_file_fails(tmp_path):
    kit = get_kit("sky130")
    path = tmp_path / "opamp2s_sky130.toml"
    path.write_text("[design]\nkit = \"sky130\"\n")
    with pytest.raises(KadriError, match="not a readable opamp2s design"):
        load_design(kit, path)
    with pytest.raises(KadriError, match="missing"):
        load_design(kit, tmp_path / "none.toml")


@pytest.mark.parametrize("load, grown", [(16, 24), (80, 96)])
def test_a_cmrr_miss_grows_the_load_by_whole_rows(tmp_path, load, grown):
    kit = get_kit("sky130")
    design = load_design(kit)
    design.devices["m3"].fingers = design.devices["m4"].fingers = load
    sizer = sizing.Sizer(kit, design.vdd, 2e-12, tmp_path, log=lambda text: None)
    assert sizer.adjust(design, ["cmrr_db@tt"])
    assert design.devices["m3"].fingers == design.devices["m4"].fingers == grown
