import argparse
import csv
import hashlib
import subprocess
import sys
import tomllib
import types
from pathlib import Path
from types import SimpleNamespace

import pytest

from kadri import KadriError
from kadri.blocks.opamp2s.benches import FIGURES
from kadri.kits import get_kit
from kadri.kits.base import Corner
from kadri.sim import free_cores, resolve_corners
from kadri.spice.runner import parse_figures
from kadri.study import crossings as study_module
from kadri.study.crossings import LOCKED, Limit, Limits, Study, add_arguments, main, read_limits, worst_of
from kadri.study.corners import crossings

from kadri_cli import run_kadri

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "crossings"
RUNNER_CASES = Path(__file__).parent / "cases" / "runner"
STUDIED = ("openloop", "loop", "dc", "cmrr")
JOBS = str(min(4, free_cores()))


@pytest.fixture(scope="module")
def ihp():
    return get_kit("ihp-sg13g2")


@pytest.fixture
def block(monkeypatch):
    """Stand-ins for the four studied benches, the design and the netlist, on ihp-sg13g2.

    decks maps a bench to the stand-in deck it renders, so a test can swap in a
    garbled one.
    """
    monkeypatch.chdir(ROOT)
    stand_in = SimpleNamespace(decks={bench: bench for bench in STUDIED})

    benches = types.ModuleType("kadri.blocks.opamp2s.benches")
    benches.BENCHES = STUDIED
    benches.FIGURES = {bench: FIGURES[bench] for bench in STUDIED}

    def render_bench(name, *, vcm, cell="opamp2s", cl="2p", ibias="5u"):
        return (CASES / f"{stand_in.decks[name]}.sp").read_text()

    benches.render_bench = render_bench

    design = types.ModuleType("kadri.blocks.opamp2s.design")
    design.load_design = lambda kit: SimpleNamespace(vcm=0.6, cl="2p", ibias="5u")

    netlist = types.ModuleType("kadri.blocks.opamp2s.netlist")
    netlist.render_netlist = lambda design, kit: (RUNNER_CASES / "pair_opamp.spice").read_text()

    for module in (benches, design, netlist):
        monkeypatch.setitem(sys.modules, module.__name__, module)
    return stand_in


def command(*arguments):
    parser = argparse.ArgumentParser(prog="kadri study crossings")
    add_arguments(parser)
    return main(parser.parse_args(list(arguments)))


def csv_rows(path):
    with path.open() as stream:
        return list(csv.DictReader(stream))


def figure_table(text):
    """Header and rows of the markdown figure table of table.md, the limit row left out."""
    section = text.split("## Figures", 1)[1].split("\n## ", 1)[0]
    lines = [line for line in section.splitlines() if line.startswith("|")]
    split = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    header, rows = split[0], split[2:]
    assert rows[0][0] == "limit"
    return header, rows[1:]


# worst value and misses

def test_a_min_row_takes_the_lowest_value_in_either_order():
    limit = Limit("dc_gain", "openloop.gain_db", low=60)
    assert worst_of(limit, [("a", 62.0), ("b", 58.5)]).corner == "b"
    assert worst_of(limit, [("a", 58.5), ("b", 62.0)]).corner == "a"
    assert worst_of(limit, [("a", 58.5), ("b", 62.0)]).value == 58.5


def test_a_max_row_takes_the_highest_value_in_either_order():
    limit = Limit("supply_current", "dc.idd_ua", high=120)
    assert worst_of(limit, [("a", 104.6), ("b", 124.3)]).corner == "b"
    assert worst_of(limit, [("a", 124.3), ("b", 104.6)]).corner == "a"


@pytest.mark.parametrize("values, corner", [
    ([("a", -0.8), ("b", 0.5)], "a"),
    ([("a", 0.5), ("b", -0.8)], "b"),
    ([("a", 0.8), ("b", -0.5)], "a"),
    ([("a", -0.5), ("b", 0.8)], "b"),
    ([("a", 1.2), ("b", -1.1)], "a"),
    ([("a", -1.1), ("b", 1.2)], "b"),
])
def test_a_two_sided_row_takes_the_value_nearest_either_limit(values, corner):
    limit = Limit("systematic_offset", "dc.vos_mv", low=-1, high=1)
    assert worst_of(limit, values).corner == corner


def test_equal_values_give_the_first_corner():
    limit = Limit("cmrr", "cmrr.cmrr_db", low=60)
    assert worst_of(limit, [("a", 63.8), ("b", 63.8)]).corner == "a"


def test_no_value_has_no_worst():
    with pytest.raises(KadriError, match="no value"):
        worst_of(Limit("cmrr", "cmrr.cmrr_db", low=60), [])


@pytest.mark.parametrize("limit, inside, outside", [
    (Limit("dc_gain", "openloop.gain_db", low=60), [60.0, 60.001], [59.999]),
    (Limit("supply_current", "dc.idd_ua", high=120), [120.0, 119.9], [120.001]),
    (Limit("systematic_offset", "dc.vos_mv", low=-1, high=1), [-1.0, 1.0, 0.0], [-1.001, 1.001]),
])
def test_a_value_on_its_limit_meets_the_row_and_one_past_it_misses(limit, inside, outside):
    assert not any(limit.missed(value) for value in inside)
    assert all(limit.missed(value) for value in outside)


def fake_study(kit, values):
    """A study of the dc bench with the given vos_mv per (family, corner name)."""
    corners = [(group, Corner(name, "tt", 1.2, 27)) for group, name in values]
    limits = Limits(Path("config"), Path("limits"), [Limit("systematic_offset", "dc.vos_mv", low=-1, high=1)], [])
    result = Study(kit, Path("folder"), "", None, limits, corners, ("dc",))
    for (group, name), value in values.items():
        result.results[name, "dc"] = SimpleNamespace(figures={"vos_mv": value, "idd_ua": 90.0})
    return result


@pytest.mark.parametrize("values, crossing, locked", [
    ({(LOCKED, "tt"): 0.9, (LOCKED, "ss_hot"): -0.2, ("cold", "x"): -0.4, ("hot", "y"): 0.3}, "x", "tt"),
    ({(LOCKED, "tt"): -0.2, (LOCKED, "ss_hot"): 0.9, ("cold", "x"): 0.3, ("hot", "y"): -0.4}, "y", "ss_hot"),
])
def test_the_worst_crossing_and_the_worst_locked_corner_are_taken_apart(ihp, values, crossing, locked):
    result = fake_study(ihp, values)
    assert result.worst(False)[0].corner == crossing
    assert result.worst(True)[0].corner == locked


def test_every_figure_past_its_limit_is_a_miss(ihp):
    result = fake_study(ihp, {(LOCKED, "tt"): 0.2, ("cold", "x"): -1.3, ("hot", "y"): 1.01, ("hot", "z"): 1.0})
    assert [(miss.corner, miss.family, miss.value) for miss in result.misses()] == [
        ("x", "cold", -1.3), ("y", "hot", 1.01)]


# limits

@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_the_binding_rows_are_read_from_the_configuration_and_its_limits(kit_name, monkeypatch):
    monkeypatch.chdir(ROOT)
    kit = get_kit(kit_name)
    limits = read_limits(kit)
    rows = {limit.row: (limit.figure, limit.low, limit.high) for limit in limits.rows}
    assert rows == {
        "dc_gain": ("openloop.gain_db", 60, None),
        "unity_gain_bandwidth": ("loop.ugb_mhz", 10, None),
        "phase_margin": ("loop.pm_deg", 60, None),
        "cmrr": ("cmrr.cmrr_db", 60, None),
        "supply_current": ("dc.idd_ua", None, 120),
        "systematic_offset": ("dc.vos_mv", -1, 1),
    }
    assert limits.sampled == ["offset"]
    assert limits.benches == STUDIED


@pytest.mark.parametrize("case, message", [
    ("no_systematic_offset", "no row systematic_offset"),
    ("garbled_limit", "has max = '1 mV', not a number"),
    ("unknown_figure", "names figure 'dc.vos', which no bench prints"),
    ("missing_include", "nosuch.limits.toml is missing"),
    ("garbled", "is not readable TOML"),
    ("moved_corner", "are not the locked corners of kit ihp-sg13g2"),
    ("nosuch", "nosuch.toml is missing"),
])
def test_a_missing_or_garbled_configuration_fails(ihp, monkeypatch, case, message):
    monkeypatch.chdir(ROOT)
    with pytest.raises(KadriError, match=message):
        read_limits(ihp, CASES / f"{case}.toml")


# crossing names, here and in kadri sim

def test_kadri_sim_takes_crossing_names(ihp):
    pairs = resolve_corners(ihp, "tt,sf_cold_low,ss_hot_ref_low", ibias=7e-6)
    assert [name for name, _ in pairs] == ["tt", "sf_cold_low", "ss_hot_ref_low"]
    assert pairs[1][1] == next(corner for corner in crossings(ihp) if corner.name == "sf_cold_low")
    assert pairs[2][1].params == (("ibias", 5.6e-6),)
    with pytest.raises(KadriError, match="unknown corner 'sf_cold' .*crossings: tt_cold_low"):
        resolve_corners(ihp, "sf_cold")


@pytest.mark.parametrize("crossing, message", [
    ("nosuch", "unknown crossing 'nosuch' for kit ihp-sg13g2"),
    ("sf_cold_low,nosuch", "unknown crossing 'nosuch'"),
    ("tt", "unknown crossing 'tt' for kit ihp-sg13g2 (the locked corners always run)"),
    ("sf_cold_low,sf_cold_low", "more than once"),
    ("sf_cold_low,,ss_rclow", "comma-separated"),
])
def test_an_unknown_crossing_stops_the_study(block, tmp_path, capsys, crossing, message):
    assert command("opamp2s", "--kit", "ihp-sg13g2", "--crossings", crossing, "--out", str(tmp_path)) == 1
    assert message in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_a_missing_netlist_stops_the_study(block, tmp_path, capsys, monkeypatch):
    missing = tmp_path / "nosuch.spice"
    assert command("opamp2s", "--kit", "ihp-sg13g2", "--netlist", str(missing), "--out", str(tmp_path)) == 1
    assert f"netlist {missing} is missing" in capsys.readouterr().err

    monkeypatch.setattr(study_module, "EXTRACTED", tmp_path / "extracted.spice")
    assert command("opamp2s", "--kit", "ihp-sg13g2", "--extracted", "--out", str(tmp_path)) == 1
    assert "extracted.spice is missing; extract it with signoff extract" in capsys.readouterr().err

    other = tmp_path / "other.spice"
    other.write_text("* a netlist of another cell\n.subckt opamp3s a b\n.ends\n")
    assert command("opamp2s", "--kit", "ihp-sg13g2", "--netlist", str(other), "--out", str(tmp_path)) == 1
    assert "holds no .subckt opamp2s" in capsys.readouterr().err

    assert command("opamp2s", "--kit", "ihp-sg13g2", "--netlist", str(other), "--extracted",
                   "--out", str(tmp_path)) == 1
    assert "not both" in capsys.readouterr().err

    # both kits extract to one path, so a sky130 netlist must not pass for an ihp-sg13g2 one
    sky130 = tmp_path / "sky130.spice"
    sky130.write_text(".subckt opamp2s INP INN OUT IBIAS VDD VSS\n"
                      "Xm1 n1 INN tail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1\n.ends\n")
    assert command("opamp2s", "--kit", "ihp-sg13g2", "--netlist", str(sky130), "--out", str(tmp_path)) == 1
    assert "holds no sg13_lv_nmos, so it is not a netlist of kit ihp-sg13g2" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["other.spice", "sky130.spice"]


def test_an_unknown_block_stops_the_study(tmp_path, capsys):
    assert command("opamp3s", "--kit", "ihp-sg13g2", "--out", str(tmp_path)) == 1
    assert "unknown block 'opamp3s'" in capsys.readouterr().err


# runs of the stand-ins

def test_the_stand_ins_give_a_table_and_the_reference_moves_the_current(block, tmp_path, capsys):
    status = command("opamp2s", "--kit", "ihp-sg13g2", "--crossings", "ss_hot_ref_low,ff_cold_ref_high",
                     "--jobs", JOBS, "--out", str(tmp_path))
    out, err = capsys.readouterr()
    assert status == 0, err
    folder = tmp_path / "opamp2s_sg13g2_schematic"
    figures = {(row["crossing"], row["bench"], row["figure"]): float(row["value"])
               for row in csv_rows(folder / "figures.csv")}
    assert {corner for corner, _, _ in figures} == {"tt", "ss_hot", "ff_cold", "sf", "fs", "ss_hot_ref_low",
                                                     "ff_cold_ref_high"}

    # 10 kohm on the reference: 1 uA of its 5 moves with 20%
    step = figures["ss_hot", "dc", "idd_ua"] - figures["ss_hot_ref_low", "dc", "idd_ua"]
    assert step == pytest.approx(1.0, rel=1e-3)
    step = figures["ff_cold_ref_high", "dc", "idd_ua"] - figures["ff_cold", "dc", "idd_ua"]
    assert step == pytest.approx(1.0, rel=1e-3)

    # stand-in loop ugb is 9 MHz per volt, so 1.08 V misses 10 MHz
    misses = {tuple(line.split()[:4]) for line in out.splitlines()}
    assert ("ss_hot_ref_low", "reference", "unity_gain_bandwidth", "loop.ugb_mhz") in misses
    assert ("ss_hot", "locked", "unity_gain_bandwidth", "loop.ugb_mhz") in misses
    assert ("tt", "locked", "unity_gain_bandwidth", "loop.ugb_mhz") not in misses
    assert (folder / "table.md").is_file()


@pytest.mark.parametrize("deck, message", [
    ("loop_garbled", "figure pm_deg = 1.2.3 is not a finite number"),
    ("loop_short", "pm_deg not printed"),
])
def test_a_garbled_or_missing_figure_stops_the_study(block, tmp_path, capsys, deck, message):
    block.decks["loop"] = deck
    status = command("opamp2s", "--kit", "ihp-sg13g2", "--crossings", "sf_cold_low", "--jobs", JOBS,
                     "--out", str(tmp_path))
    err = capsys.readouterr().err
    assert status == 1
    folder = tmp_path / "opamp2s_sg13g2_schematic"
    assert "6 of 24 runs failed, so no table is written" in err
    for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs", "sf_cold_low"):
        assert f"  {corner}/loop ({folder / corner / 'loop'}): {message}" in err
    assert not (folder / "table.md").exists()
    assert not (folder / "figures.csv").exists()


def test_a_rerun_that_fails_leaves_no_table_of_the_run_before(block, tmp_path, capsys):
    arguments = ("opamp2s", "--kit", "ihp-sg13g2", "--crossings", "sf_cold_low", "--jobs", JOBS,
                 "--out", str(tmp_path))
    assert command(*arguments) == 0
    folder = tmp_path / "opamp2s_sg13g2_schematic"
    assert (folder / "table.md").is_file()
    block.decks["cmrr"] = "loop_short"
    assert command(*arguments) == 1
    assert "cmrr_db not printed" in capsys.readouterr().err
    assert not (folder / "table.md").exists()
    assert not (folder / "figures.csv").exists()


# a real run on the ihp-sg13g2 schematic, the cheaper of the two to simulate

@pytest.fixture(scope="module")
def real_study(tmp_path_factory):
    out = tmp_path_factory.mktemp("crossings")
    result = run_kadri("study", "crossings", "opamp2s", "--kit", "ihp-sg13g2", "--crossings",
                       "sf_cold_low,ss_hot_ref_low", "--jobs", JOBS, "--out", str(out))
    assert result.returncode == 0, result.stderr
    return SimpleNamespace(folder=out / "opamp2s_sg13g2_schematic", out=result.stdout, top=out)


def run_logs(folder):
    """(corner, bench) -> figures parsed from each run's own log."""
    logs = {}
    for log in sorted(folder.glob("*/*/run.log")):
        logs[log.parent.parent.name, log.parent.name] = parse_figures(log.read_text())
    return logs


def test_the_table_holds_exactly_the_figures_of_the_run_logs(real_study):
    folder = real_study.folder
    logs = run_logs(folder)
    corners = ["tt", "ss_hot", "ff_cold", "sf", "fs", "sf_cold_low", "ss_hot_ref_low"]
    assert set(logs) == {(corner, bench) for corner in corners for bench in STUDIED}

    # every figure of every log, and nothing else, in the CSV
    rows = csv_rows(folder / "figures.csv")
    from_csv = {(row["crossing"], row["bench"], row["figure"]): float(row["value"]) for row in rows}
    assert len(from_csv) == len(rows)
    assert from_csv == {(corner, bench, name): value for (corner, bench), figures in logs.items()
                        for name, value in figures.items()}
    assert {row["run folder"] for row in rows if row["crossing"] == "sf_cold_low" and row["bench"] == "cmrr"} == {
        str(folder / "sf_cold_low" / "cmrr")}
    assert {(row["crossing"], row["family"]) for row in rows} == {
        *((corner, "locked") for corner in corners[:5]), ("sf_cold_low", "cold"), ("ss_hot_ref_low", "reference")}

    # the bench's own figures in the table, as the logs print them
    text = (folder / "table.md").read_text()
    header, table = figure_table(text)
    assert [row[0] for row in table] == corners
    limits = {row["figure"]: row for row in tomllib.loads((ROOT / "signoff/opamp2s_sg13g2.limits.toml").read_text())
              ["spec"] if not row.get("stretch") and "samples" not in row}
    limits["dc.vos_mv"] = {"min": -1, "max": 1}
    for row in table:
        assert row[-1] == str(folder / row[0])
        for column, cell in zip(header, row):
            if "." not in column:
                continue
            bench, name = column.split(".")
            value = logs[row[0], bench][name]
            bounds = limits.get(column, {})
            missed = value < bounds.get("min", -float("inf")) or value > bounds.get("max", float("inf"))
            assert cell == f"{value:.5g}" + (" (miss)" if missed else "")
    assert [column for column in header if "." in column] == [
        f"{bench}.{name}" for bench in STUDIED for name in FIGURES[bench]]


def test_the_misses_and_the_worst_rows_follow_the_run_logs(real_study):
    logs = run_logs(real_study.folder)
    limits = {"openloop.gain_db": ("dc_gain", 60, None), "loop.ugb_mhz": ("unity_gain_bandwidth", 10, None),
              "loop.pm_deg": ("phase_margin", 60, None), "cmrr.cmrr_db": ("cmrr", 60, None),
              "dc.idd_ua": ("supply_current", None, 120), "dc.vos_mv": ("systematic_offset", -1, 1)}
    expected = []
    for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs", "sf_cold_low", "ss_hot_ref_low"):
        for figure, (row, low, high) in limits.items():
            bench, name = figure.split(".")
            value = logs[corner, bench][name]
            if (low is not None and value < low) or (high is not None and value > high):
                expected.append((corner, row, f"{value:.5g}"))
    lines = real_study.out.splitlines()
    if expected:
        start = lines.index(f"{len(expected)} misses") + 2
        printed = [line.split() for line in lines[start:start + len(expected)]]
        assert [(words[0], words[2], words[4]) for words in printed] == expected
    else:
        assert "no misses" in lines

    start = lines.index("worst figure of every row") + 2
    for line in lines[start:start + len(limits)]:
        words = line.split()
        figure = words[1]
        row, low, high = limits[figure]
        bench, name = figure.split(".")

        def margin(corner):
            value = logs[corner, bench][name]
            return min(value - low if low is not None else float("inf"),
                       high - value if high is not None else float("inf"))

        crossing = min(("sf_cold_low", "ss_hot_ref_low"), key=margin)
        locked = min(("tt", "ss_hot", "ff_cold", "sf", "fs"), key=margin)
        assert words[0] == row
        assert crossing in words and locked in words
        assert words.index(crossing) < words.index(locked)


def test_the_table_names_the_command_the_netlist_and_the_design_commit(real_study):
    text = (real_study.folder / "table.md").read_text()
    assert text.startswith("Generated by `kadri study crossings opamp2s --kit ihp-sg13g2 --crossings "
                           "sf_cold_low,ss_hot_ref_low")
    netlist = real_study.folder / "opamp2s.spice"
    assert f"sha256 {hashlib.sha256(netlist.read_bytes()).hexdigest()[:12]}" in text
    from kadri.blocks.opamp2s.design import load_design
    from kadri.blocks.opamp2s.netlist import render_netlist
    kit = get_kit("ihp-sg13g2")
    assert netlist.read_text() == render_netlist(load_design(kit, ROOT / "designs/opamp2s_sg13g2.toml"), kit)
    commit = subprocess.run(["git", "log", "-1", "--format=%H", "--", "designs/opamp2s_sg13g2.toml"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    assert f"designs/opamp2s_sg13g2.toml at commit {commit[:12]}" in text


def test_a_reference_crossing_carries_its_reference_after_the_bench_default(real_study):
    for bench in STUDIED:
        lines = [line.strip() for line in
                 (real_study.folder / "ss_hot_ref_low" / bench / "run.sp").read_text().splitlines()]
        assert lines.index(".param ibias = 5e-06") < lines.index(".param ibias = 4e-06")
        assert ".param ibias = 4e-06" not in (real_study.folder / "ss_hot" / bench / "run.sp").read_text()

    # and the supply current moves by the 18 to 20% of the architecture
    logs = run_logs(real_study.folder)
    drop = 1 - logs["ss_hot_ref_low", "dc"]["idd_ua"] / logs["ss_hot", "dc"]["idd_ua"]
    assert 0.18 <= drop <= 0.20


def test_kadri_sim_at_a_crossing_reads_as_the_study(real_study):
    result = run_kadri("sim", "opamp2s", "--kit", "ihp-sg13g2", "--corners", "sf_cold_low",
                       "--benches", ",".join(STUDIED), "--jobs", JOBS, "--out", str(real_study.top / "sim"))
    assert result.returncode == 0, result.stderr
    simulated = {(row["bench"], row["figure"]): float(row["value"])
                 for row in csv_rows(real_study.top / "sim" / "opamp2s_sg13g2" / "figures.csv")}
    studied = {(row["bench"], row["figure"]): float(row["value"])
               for row in csv_rows(real_study.folder / "figures.csv") if row["crossing"] == "sf_cold_low"}
    for bench in STUDIED:
        for name in FIGURES[bench]:
            value, reference = simulated[bench, name], studied[bench, name]
            if name.endswith(("_db", "_deg")):
                assert value == pytest.approx(reference, abs=0.1), (bench, name)
            else:
                assert value == pytest.approx(reference, rel=0.01, abs=1e-6), (bench, name)


def test_kept_corners_are_crossings_as_the_study_runs_them():
    import tomllib

    from kadri.study.corners import crossing

    root = Path(__file__).resolve().parent.parent
    for short, kit_name in (("sky130", "sky130"), ("sg13g2", "ihp-sg13g2")):
        config = tomllib.loads((root / "signoff" / f"opamp2s_{short}.toml").read_text())
        kit = get_kit(kit_name)
        for entry in config.get("corner", []):
            kept = crossing(kit, entry["name"])
            assert (entry["process"], entry["vdd"], entry["temp"]) == (kept.process, kept.vdd, kept.temp)
            assert (entry.get("res"), entry.get("cap")) == (kept.res, kept.cap)
            assert dict(entry.get("params", {})) == dict(kept.params)
