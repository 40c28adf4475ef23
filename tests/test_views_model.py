import cmath
import math
from pathlib import Path

import pytest

from kadri.blocks.opamp2s.design import load_design
from kadri.errors import KadriError
from kadri.views import veriloga
from kadri.views.characterise import FIGURES_FILE, read_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "views"


def views_of(kit):
    return ROOT / "views" / "opamp2s" / kit.short


# the loop fit, against closed-form responses

def points_of(gain_db, fp1, fp2, fz, decades=(0, 9), per_decade=20):
    points = []
    for step in range(decades[0] * per_decade, decades[1] * per_decade + 1):
        frequency = 10 ** (step / per_decade)
        value = veriloga.response(frequency, 10 ** (gain_db / 20), fp1, fp2, fz)
        points.append((frequency, 20 * math.log10(abs(value)), math.degrees(cmath.phase(value))))
    return points


def unity(gain_db, fp1, fp2, fz):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = veriloga.response(middle, 10 ** (gain_db / 20), fp1, fp2, fz)
        low, high = (middle, high) if abs(value) > 1 else (low, middle)
    value = veriloga.response(low, 10 ** (gain_db / 20), fp1, fp2, fz)
    return low, 180 + math.degrees(cmath.phase(value))


@pytest.mark.parametrize("fz", [0.0, 4e8, -2e8])
def test_poles_for_returns_the_poles_of_a_written_response(fz):
    fu, pm = unity(70, 5e3, 6e7, fz)
    fp1, fp2 = veriloga.poles_for(10 ** (70 / 20), fu, pm - 180, fz)
    assert fp1 == pytest.approx(5e3, rel=1e-6)
    assert fp2 == pytest.approx(6e7, rel=1e-6)


@pytest.mark.parametrize("fz", [0.0, 3e8, -1.5e8])
def test_the_fit_finds_the_zero_of_a_written_response(fz):
    fu, pm = unity(74, 4e3, 9e7, fz)
    fitted = veriloga.fit_loop(74, fu, pm, points_of(74, 4e3, 9e7, fz))
    # the zeros tried are 12% apart
    if fz:
        assert fitted["fz"] == pytest.approx(fz, rel=0.07)
    else:
        assert fitted["fz"] == 0
    assert fitted["fp2"] == pytest.approx(9e7, rel=0.1)
    assert unity(74, fitted["fp1"], fitted["fp2"], fitted["fz"])[0] == pytest.approx(fu, rel=1e-6)
    assert unity(74, fitted["fp1"], fitted["fp2"], fitted["fz"])[1] == pytest.approx(pm, abs=1e-6)


def test_the_fit_needs_points_in_its_band():
    fu, pm = unity(74, 4e3, 9e7, 0)
    with pytest.raises(KadriError, match="at least 5"):
        veriloga.fit_loop(74, fu, pm, points_of(74, 4e3, 9e7, 0, decades=(0, 5)))


def test_the_fit_refuses_a_phase_no_two_poles_give():
    # 100 deg of margin needs a lead that no zero tried gives with two poles at the same fu
    fu, _ = unity(74, 4e3, 9e7, 0)
    with pytest.raises(KadriError, match="no two poles"):
        veriloga.fit_loop(74, fu, 150, points_of(74, 4e3, 9e7, 0))


@pytest.mark.parametrize("text, message", [
    ("1 74 1 -0.1\n1.5 74 1.4 -0.2\n", "are on one row"),
    ("1 74 1\n", "3 numbers where 4 are written"),
    ("1 74 1 nan\n", "is not finite"),
    ("1 74 1 -0.1x\n", "is not a number"),
    ("", "holds no rows"),
])
def test_bad_loop_gain_files_fail(tmp_path, text, message):
    path = tmp_path / "loop_gain.txt"
    path.write_text(text)
    with pytest.raises(KadriError, match=message):
        veriloga.read_loop_gain(path)


def test_missing_loop_gain_file_fails(tmp_path):
    with pytest.raises(KadriError, match="missing"):
        veriloga.read_loop_gain(tmp_path / "loop_gain.txt")


# the parameter file

def test_parameter_file_round_trip(tmp_path, kit):
    values = veriloga.read_parameters(views_of(kit) / veriloga.PARAMETERS_FILE)
    path = tmp_path / "params.toml"
    path.write_text(veriloga.parameters_text(values, ["a header"]))
    assert veriloga.read_parameters(path) == values


@pytest.mark.parametrize("case, message", [
    ("params_missing.toml", "parameters missing: fp2"),
    ("params_unknown.toml", "unknown: fp3"),
    ("params_garbled.toml", "not a finite number"),
    ("params_no_table.toml", "no readable"),
])
def test_bad_parameter_files_fail(case, message):
    with pytest.raises(KadriError, match=message):
        veriloga.read_parameters(CASES / case)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(KadriError, match="missing"):
        veriloga.read_parameters(tmp_path / "none.toml")


# the comparison

REFERENCE = {"openloop": {"gain_db": 70.0}, "loop": {"ugb_mhz": 20.0, "pm_deg": 70.0},
             "slew": {"slew_rise_vus": 10.0, "slew_fall_vus": 12.0}, "dc": {"vos_mv": 0.2, "idd_ua": 90.0}}


def shifted(**changes):
    figures = {bench: dict(values) for bench, values in REFERENCE.items()}
    for key, value in changes.items():
        bench, name = key.split("__")
        figures[bench][name] = value
    return figures


@pytest.mark.parametrize("key, inside, outside", [
    ("openloop__gain_db", 70.99, 71.01),
    ("openloop__gain_db", 69.01, 68.99),
    ("loop__ugb_mhz", 21.99, 22.01),
    ("loop__ugb_mhz", 18.01, 17.99),
    ("loop__pm_deg", 74.99, 75.01),
    ("slew__slew_rise_vus", 10.99, 11.01),
    ("slew__slew_fall_vus", 10.81, 10.79),
    ("dc__vos_mv", 0.2099, 0.2101),
    ("dc__idd_ua", 85.51, 85.49),
])
def test_compare_limits(key, inside, outside):
    agrees = {(bench, name): ok for bench, name, *_, ok in veriloga.compare(shifted(**{key: inside}), REFERENCE)}
    assert all(agrees.values())
    agrees = {(bench, name): ok for bench, name, *_, ok in veriloga.compare(shifted(**{key: outside}), REFERENCE)}
    assert [pair for pair, ok in agrees.items() if not ok] == [tuple(key.split("__"))]


def test_compare_needs_every_figure():
    model = shifted()
    del model["slew"]["slew_fall_vus"]
    with pytest.raises(KadriError, match="slew.slew_fall_vus is missing"):
        veriloga.compare(model, REFERENCE)


# the model against the transistor level

def extracted_of(request, kit):
    return request.getfixturevalue("sky130_extracted" if kit.short == "sky130" else "sg13g2_extracted")


@pytest.fixture(scope="module")
def built_models(tmp_path_factory):
    """The committed model of each kit, compiled by OpenVAF."""
    from kadri.kits import get_kit

    built = {}
    for name in ("sky130", "ihp-sg13g2"):
        kit = get_kit(name)
        folder = tmp_path_factory.mktemp(kit.short)
        built[kit.short] = veriloga.compile_model(views_of(kit) / veriloga.MODEL_FILE, folder / "opamp2s.osdi")
    return built


def reference_of(kit):
    return read_figures(views_of(kit) / FIGURES_FILE)["tt"]


def test_the_characterisation_is_of_the_extracted_netlist(request, kit, tmp_path):
    # Magic names the internal nodes of an extraction differently from run to run, so the
    # netlist's checksum cannot tell; two benches at tt on today's extraction must read the
    # committed figures instead
    from kadri.blocks.opamp2s.benches import FIGURES, render_bench
    from kadri.spice.runner import Run, run_many

    design = load_design(kit)
    netlist = extracted_of(request, kit)
    runs = [Run(bench, tmp_path / bench, render_bench(bench, vcm=design.vcm, cl=design.cl, ibias=design.ibias),
                kit, kit.corner("tt"), netlist=netlist, expect=FIGURES[bench]) for bench in ("openloop", "dc")]
    committed = reference_of(kit)
    for run, result in zip(runs, run_many(runs, 2)):
        assert result.ok, result.error
        for name in FIGURES[run.name]:
            assert result.figures[name] == pytest.approx(committed[run.name][name], rel=1e-4, abs=1e-6), name


def test_model_agrees_with_the_transistor_level_at_tt(tmp_path, kit, built_models):
    model = veriloga.run_model(kit, load_design(kit), built_models[kit.short], tmp_path, jobs=2)
    rows = veriloga.compare(model, reference_of(kit))
    assert all(row[-1] for row in rows), [row for row in rows if not row[-1]]


def failures(kit, osdi, folder, overrides):
    """What fails when the model is judged against the transistor level: a bench that cannot
    run, or the figures outside their tolerance."""
    try:
        model = veriloga.run_model(kit, load_design(kit), osdi, folder, overrides=overrides, jobs=2)
    except KadriError as error:
        return {str(error)}
    return {(bench, name) for bench, name, *_, ok in veriloga.compare(model, reference_of(kit)) if not ok}


def test_model_with_its_poles_swapped_fails(tmp_path, kit, built_models):
    # deliberate test bug: the model card swaps the two poles. The loop gain of two poles is
    # the same either way round, but the first stage then charges the fast pole's node and
    # the slew bench finds no edge.
    values = veriloga.read_parameters(views_of(kit) / veriloga.PARAMETERS_FILE)
    swapped = {"fp1": values["fp2"], "fp2": values["fp1"]}
    assert failures(kit, built_models[kit.short], tmp_path, swapped)


def test_model_with_half_the_gain_fails(tmp_path, kit, built_models):
    # deliberate test bug: the model card halves the DC gain
    values = veriloga.read_parameters(views_of(kit) / veriloga.PARAMETERS_FILE)
    halved = {"gain_db": values["gain_db"] - 20 * math.log10(2)}
    assert ("openloop", "gain_db") in failures(kit, built_models[kit.short], tmp_path, halved)


def test_committed_model_is_the_one_the_parameters_give(kit):
    values = veriloga.read_parameters(views_of(kit) / veriloga.PARAMETERS_FILE)
    text = veriloga.model_text(values, kit, f"kadri views opamp2s --kit {kit.name}",
                               Path("views") / "opamp2s" / kit.short / veriloga.PARAMETERS_FILE)
    assert (views_of(kit) / veriloga.MODEL_FILE).read_text() == text


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KadriError, match="openvaf is not on PATH"):
        veriloga.compile_model(tmp_path / "x.va", tmp_path / "x.osdi")
