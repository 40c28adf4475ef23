from pathlib import Path

import pytest

from kadri import KadriError
from kadri.kits import get_kit
from kadri.sim import sample_seed
from kadri.spice.runner import Run, error_lines, parse_figures, run_many, run_one

CASES = Path(__file__).parent / "cases" / "runner"


@pytest.fixture(scope="module")
def ihp():
    return get_kit("ihp-sg13g2")


def deck(name):
    return (CASES / f"{name}.sp").read_text()


def make_run(kit, folder, name, corner="tt", **values):
    return Run(name, Path(folder) / name, deck(name), kit, kit.corner(corner), **values)


# parsing

def test_figure_lines_are_parsed():
    text = "\n".join([
        "No. of Data Rows : 1",
        "idd_ua = 1.039709e+02",
        "vos_mv = -3.56966e+00",
        "v(out) = 6.000000e-01",
        "count = 3",
        "  indented = 5",
        "vmax                =  9.957487e-01 at=  7.003000e-09",
        "Note: Simulation executed from .control section",
    ])
    assert parse_figures(text) == {"idd_ua": 103.9709, "vos_mv": -3.56966, "v(out)": 0.6, "count": 3.0}


def test_no_figure_lines_give_an_empty_set():
    assert parse_figures("") == {}
    assert parse_figures("Circuit: * divider\nNo. of Data Rows : 1\n") == {}


@pytest.mark.parametrize("value", ["abc", "1.2.3", "9.999605e-01,-6.28294e-03", "nan", "-nan", "NaN", "inf",
                                   "-inf", "1e999", "1_000", "0x10", "1.0e+00e"])
def test_garbled_or_infinite_values_fail(value):
    with pytest.raises(KadriError, match="not a"):
        parse_figures(f"good = 1.0\nbad = {value}\n")


def test_a_figure_printed_twice_must_agree():
    assert parse_figures("x = 1.0\nx = 1.000000e+00\n") == {"x": 1.0}
    with pytest.raises(KadriError, match="twice"):
        parse_figures("x = 1.0\nx = 2.0\n")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nosuch",
    "fatal error: out of memory",
    "Warning: Dynamic gmin stepping failed",
    "doAnalyses: TRAN:  Timestep too small; cause unrecorded.",
    "Error: no such vector zz",
    "Warning from checkvalid: vector zz is not available or has zero length.",
    " meas tran never when v(b)=5 rise=1 failed!",
    "Warning: could not find a valid modelname",
])
def test_error_lines_are_found(line):
    assert error_lines(f"ok = 1\n{line}\n") == [line.strip()]


@pytest.mark.parametrize("line", [
    "Circuit: * tt/settling: settling error of the follower failed",
    "settle_error = 1.0e-03",
    "Note: Simulation executed from .control section",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Warning: singular matrix:  check node xdut.cz",
])
def test_ordinary_lines_are_not_errors(line):
    assert error_lines(line) == []


DYNAMIC_FAILED = "Warning: Dynamic gmin stepping failed"
TRUE_STARTED = "Note: Starting true gmin stepping"
TRUE_DONE = "Note: True gmin stepping completed"


def test_klu_falling_back_to_true_gmin_stepping_is_no_error():
    # as the sky130 schematic logs it under KLU, once for each operating point
    once = ["Note: Starting dynamic gmin stepping", DYNAMIC_FAILED, TRUE_STARTED, TRUE_DONE]
    assert error_lines("\n".join(once + once + ["cmrr_db = 7.0115061212e+01"])) == []


@pytest.mark.parametrize("lines", [
    [DYNAMIC_FAILED],
    [DYNAMIC_FAILED, TRUE_STARTED],
    [DYNAMIC_FAILED, TRUE_STARTED, TRUE_DONE, DYNAMIC_FAILED, TRUE_STARTED],
    [DYNAMIC_FAILED, TRUE_STARTED, "Warning: True gmin stepping failed", "Note: Starting source stepping"],
])
def test_a_dynamic_gmin_failure_without_a_completed_fallback_is_an_error(lines):
    assert DYNAMIC_FAILED in error_lines("\n".join(lines))


TRUE_FAILED = "Warning: True gmin stepping failed"
SOURCE_STARTED = "Note: Starting source stepping"
SOURCE_DONE = "Note: Source stepping completed"


def test_falling_back_to_source_stepping_is_no_error():
    # as the ihp-sg13g2 cmrr bench logs it at ss, -40 C and 1.08 V
    once = ["Note: Starting dynamic gmin stepping", DYNAMIC_FAILED, TRUE_STARTED, TRUE_FAILED, SOURCE_STARTED,
            SOURCE_DONE]
    assert error_lines("\n".join(once + once + ["cmrr_db = 7.227882e+01"])) == []


@pytest.mark.parametrize("lines", [
    [DYNAMIC_FAILED, TRUE_STARTED, TRUE_FAILED, SOURCE_STARTED, "Warning: source stepping failed"],
    [DYNAMIC_FAILED, TRUE_STARTED, TRUE_FAILED, SOURCE_STARTED, SOURCE_DONE, DYNAMIC_FAILED, TRUE_STARTED,
     TRUE_FAILED],
    [TRUE_FAILED],
])
def test_a_gmin_failure_without_a_completed_source_stepping_is_an_error(lines):
    assert error_lines("\n".join(lines))


def test_a_fallback_does_not_hide_another_error():
    text = "\n".join([DYNAMIC_FAILED, "Error: no such vector zz", TRUE_STARTED, TRUE_DONE])
    assert error_lines(text) == [DYNAMIC_FAILED, "Error: no such vector zz"]


# real runs on ihp-sg13g2, which loads its models in about 0.1 s

def test_a_good_run_gives_its_figures(ihp, tmp_path):
    result = run_one(make_run(ihp, tmp_path, "divider", expect=("mid_v", "idd_ua")))
    assert result.ok, result.error
    assert result.error is None
    assert result.figures["mid_v"] == pytest.approx(0.9, rel=1e-6)
    assert result.figures["idd_ua"] == pytest.approx(30.0, rel=1e-6)
    assert result.folder == tmp_path / "divider"


def test_the_deck_is_the_kit_header_the_netlist_and_the_bench(ihp, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\n")
    run = make_run(ihp, tmp_path, "divider", corner="ss_hot", netlist=netlist)
    run_one(run)
    lines = (run.folder / "run.sp").read_text().splitlines()
    assert lines[0] == "* divider: resistor divider across the supply"
    header = ihp.spice.header(ihp.corner("ss_hot")).splitlines()
    assert lines[1:1 + len(header)] == header
    assert lines[1 + len(header)] == f".include {netlist.resolve()}"
    assert lines[2 + len(header):] == deck("divider").splitlines()[1:]
    assert (run.folder / ".spiceinit").is_file()


def test_the_corner_supply_reaches_the_deck(ihp, tmp_path):
    result = run_one(make_run(ihp, tmp_path, "divider", corner="ff_cold"))
    assert result.ok, result.error
    assert result.figures["mid_v"] == pytest.approx(0.75 * ihp.corner("ff_cold").vdd, rel=1e-6)


def test_sky130_header_runs_too(tmp_path):
    kit = get_kit("sky130")
    result = run_one(make_run(kit, tmp_path, "divider"))
    assert result.ok, result.error
    assert result.figures["mid_v"] == pytest.approx(1.35, rel=1e-6)


@pytest.mark.parametrize("name, error", [
    ("error", "Error"),
    ("exit_status", "exit status 3"),
    ("silent", "no figure"),
    ("infinite", "not a finite number"),
    ("missing_vector", "not available"),
])
def test_bad_runs_fail_without_figures(ihp, tmp_path, name, error):
    result = run_one(make_run(ihp, tmp_path, name))
    assert not result.ok
    assert error in result.error
    assert result.figures == {}
    assert result.folder == tmp_path / name


def test_an_expected_figure_that_is_not_printed_fails(ihp, tmp_path):
    result = run_one(make_run(ihp, tmp_path, "divider", expect=("mid_v", "gain_db")))
    assert not result.ok
    assert "gain_db not printed" in result.error


def test_a_run_past_its_time_limit_fails(ihp, tmp_path):
    result = run_one(make_run(ihp, tmp_path, "hang", timeout=1))
    assert not result.ok
    assert "did not finish" in result.error


def test_missing_ngspice_fails_and_an_old_log_is_not_read(ihp, tmp_path, monkeypatch):
    run = make_run(ihp, tmp_path, "divider")
    assert run_one(run).ok
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    result = run_one(run)
    assert not result.ok
    assert "ngspice is not on PATH" in result.error
    assert not (run.folder / "run.log").exists()


def test_a_missing_model_section_fails_the_run(ihp, tmp_path):
    from kadri.kits.base import Corner
    run = Run("divider", tmp_path / "divider", deck("divider"), ihp, Corner("odd", "xx", 1.2, 27))
    result = run_one(run)
    assert not result.ok
    assert "mos_xx" in result.error


# mismatch samples

def test_a_sample_seed_draws_the_same_mismatch_every_time(ihp, tmp_path):
    def currents(index, folder):
        run = make_run(ihp, tmp_path / folder, "nmos_pair", mismatch=True, seed=sample_seed(11, index))
        result = run_one(run)
        assert result.ok, result.error
        return result.figures["ia_ua"], result.figures["ib_ua"]

    first = currents(1, "first")
    assert first[0] != pytest.approx(first[1], rel=1e-3)
    assert currents(1, "again") == first
    assert currents(2, "other") != first


def test_without_mismatch_the_pair_is_equal(ihp, tmp_path):
    result = run_one(make_run(ihp, tmp_path, "nmos_pair"))
    assert result.ok, result.error
    assert result.figures["ia_ua"] == pytest.approx(result.figures["ib_ua"], rel=1e-9)


# batches

def test_a_batch_keeps_the_order_of_its_runs(ihp, tmp_path):
    names = ["divider", "error", "nmos_pair", "silent", "divider", "exit_status"]
    runs = [Run(f"{index}_{name}", tmp_path / f"{index}_{name}", deck(name), ihp, ihp.corner("tt"))
            for index, name in enumerate(names)]
    seen = []
    results = run_many(runs, 3, progress=lambda result, done, total: seen.append((result.name, done, total)))
    assert [result.name for result in results] == [run.name for run in runs]
    assert [result.ok for result in results] == [True, False, True, False, True, False]
    assert sorted(name for name, _, _ in seen) == sorted(run.name for run in runs)
    assert [done for _, done, _ in seen] == list(range(1, len(runs) + 1))
    assert {total for _, _, total in seen} == {len(runs)}


@pytest.mark.parametrize("jobs", [0, -1, 1.5, "2", True])
def test_batch_width_must_be_a_whole_number(ihp, tmp_path, jobs):
    with pytest.raises(KadriError, match="jobs"):
        run_many([make_run(ihp, tmp_path, "divider")], jobs)
