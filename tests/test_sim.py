import argparse
import csv
import math
import sys
import types
from pathlib import Path
from types import SimpleNamespace

import pytest

from kadri import KadriError
from kadri.kits import get_kit
from kadri.sim import (MAX_SAMPLES, add_arguments, corner_mapping, main, resolve_corners, sample_seed, simulate,
                       statistic)

CASES = Path(__file__).parent / "cases" / "runner"


@pytest.fixture(scope="module")
def ihp():
    return get_kit("ihp-sg13g2")


@pytest.fixture
def block(monkeypatch):
    """Stand-ins for the op-amp's benches, design and netlist: three small
    benches (one of them broken) and two nmos whose mismatch moves OUT."""
    stand_in = SimpleNamespace(design_missing=False, calls=[])

    benches = types.ModuleType("kadri.blocks.opamp2s.benches")
    benches.BENCHES = ("dc", "gain", "broken")
    benches.FIGURES = {"dc": ("idd_ua", "vos_mv"), "gain": ("gain_db",), "broken": ("gain_db",)}

    def render_bench(name, *, vcm, cell="opamp2s", cl="2p", ibias="5u"):
        stand_in.calls.append((name, vcm, cell, cl, ibias))
        if name not in benches.BENCHES:
            raise KadriError(f"unknown op-amp bench {name!r}")
        return (CASES / f"bench_{name}.sp").read_text()

    benches.render_bench = render_bench

    design = types.ModuleType("kadri.blocks.opamp2s.design")

    def load_design(kit):
        if stand_in.design_missing:
            raise KadriError(f"design file designs/opamp2s_{kit.short}.toml is missing")
        return SimpleNamespace(vcm=0.6, cl="3p", ibias="7u")

    design.load_design = load_design

    netlist = types.ModuleType("kadri.blocks.opamp2s.netlist")
    netlist.render_netlist = lambda design, kit: (CASES / "pair_opamp.spice").read_text()

    for module in (benches, design, netlist):
        monkeypatch.setitem(sys.modules, module.__name__, module)
    return stand_in


def command(*arguments):
    parser = argparse.ArgumentParser(prog="kadri sim")
    add_arguments(parser)
    return main(parser.parse_args(list(arguments)))


def rows(path):
    with path.open() as stream:
        return list(csv.DictReader(stream))


# statistics

@pytest.mark.parametrize("values", [[1.0, 2.0, 4.0], [4.0, 2.0, 1.0], [2.0, 4.0, 1.0]])
def test_mean_and_sample_sigma(values):
    result = statistic(values)
    assert result.mean == pytest.approx(7 / 3)
    assert result.sigma == pytest.approx(math.sqrt(7 / 3))
    assert result.count == 3


@pytest.mark.parametrize("values", [[-0.5, 3.5], [3.5, -0.5]])
def test_sigma_of_two_uses_n_minus_one(values):
    result = statistic(values)
    assert result.mean == pytest.approx(1.5)
    assert result.sigma == pytest.approx(2 * math.sqrt(2))


def test_one_value_has_no_sigma_and_none_has_no_mean():
    assert statistic([2.5]) == statistic([2.5]).__class__(2.5, None, 1)
    assert statistic([]).mean is None and statistic([]).count == 0


# corners and seeds

def test_short_corner_names_map_to_the_locked_corners(ihp):
    pairs = resolve_corners(ihp, "tt,ss,ff,sf,fs")
    assert [corner.name for _, corner in pairs] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    assert corner_mapping(pairs) == "tt, ss -> ss_hot, ff -> ff_cold, sf, fs"
    assert [corner.name for _, corner in resolve_corners(ihp, "ss_hot, ff_cold")] == ["ss_hot", "ff_cold"]
    assert resolve_corners(ihp, ["sf"])[0][1] is ihp.corner("sf")


@pytest.mark.parametrize("corners, message", [
    ("tt,xx", "unknown corner 'xx'"),
    ("ss_cold", "unknown corner 'ss_cold'"),
    ("TT", "unknown corner 'TT'"),
    ("tt,,ss", "comma-separated"),
    ("", "comma-separated"),
    ("ss,ss_hot", "more than once"),
    ("tt,tt", "more than once"),
])
def test_bad_corner_lists_fail(ihp, corners, message):
    with pytest.raises(KadriError, match=message):
        resolve_corners(ihp, corners)


def test_an_empty_corner_list_fails(ihp):
    with pytest.raises(KadriError, match="no corner"):
        resolve_corners(ihp, [])


def test_sample_seeds_are_fixed_and_distinct():
    assert sample_seed(11, 1) == 11001
    assert sample_seed(11, 40) == 11040
    seeds = {sample_seed(seed, index) for seed in (1, 2, 3) for index in range(1, MAX_SAMPLES + 1)}
    assert len(seeds) == 3 * MAX_SAMPLES


# runs through the stand-ins on ihp-sg13g2

def test_corners_run_every_bench_and_samples_draw_mismatch(ihp, block, tmp_path):
    result = simulate(ihp, "tt,ss", 3, 11, ("dc", "gain"), None, 4, tmp_path)
    folder = tmp_path / "opamp2s_sg13g2"
    assert result.folder == folder
    assert not result.failed
    assert len(result.results) == 2 * 2 + 2 * 3

    # corners without mismatch, at their own supply
    for name in ("tt", "ss_hot"):
        assert abs(result.figures[name]["dc"]["vos_mv"]) < 1e-6
        assert result.figures[name]["gain"]["gain_db"] == pytest.approx(20 * math.log10(ihp.corner(name).vdd))
        assert (folder / name / "dc" / "run.sp").is_file()

    # samples of dc only, with the sample's seed
    assert (folder / "tt" / "sample_3" / "dc" / "run.log").is_file()
    assert not (folder / "tt" / "sample_1" / "gain").exists()
    assert "mos_tt_mismatch" in (folder / "tt" / "sample_2" / "dc" / "run.sp").read_text()
    assert ".option seed=11002" in (folder / "tt" / "sample_2" / "dc" / "run.sp").read_text()
    assert ".option seed" not in (folder / "tt" / "dc" / "run.sp").read_text()
    offsets = [result.sample_results["tt", index, "dc"].figures["vos_mv"] for index in (1, 2, 3)]
    assert len(set(offsets)) == 3
    spread = result.statistics["tt"]["dc"]["vos_mv"]
    assert spread.count == 3
    assert spread.mean == pytest.approx(sum(offsets) / 3)
    assert spread.sigma == pytest.approx(statistic(offsets).sigma)
    assert spread.sigma > 0

    # the design's bench values reach every bench
    assert {call[1:] for call in block.calls} == {(0.6, "opamp2s", "3p", "7u")}

    # reports
    figures = rows(folder / "figures.csv")
    assert {(row["corner"], row["bench"], row["figure"]) for row in figures} == {
        (corner, bench, figure) for corner in ("tt", "ss_hot")
        for bench, figure in (("dc", "idd_ua"), ("dc", "vos_mv"), ("gain", "gain_db"), ("gain", "supply_v"))}
    samples = rows(folder / "samples.csv")
    assert len(samples) == 2 * 3 * 2
    assert {row["seed"] for row in samples} == {"11001", "11002", "11003"}
    summary = (folder / "summary.md").read_text()
    assert "tt, ss -> ss_hot" in summary
    assert "Failed runs" not in summary


def test_sample_i_of_seed_s_is_the_same_in_every_call(ihp, block, tmp_path):
    def offsets(seed, out):
        result = simulate(ihp, ["tt"], 2, seed, ["dc"], ["dc"], 4, tmp_path / out)
        return [result.sample_results["tt", index, "dc"].figures["vos_mv"] for index in (1, 2)]

    first = offsets(11, "first")
    assert offsets(11, "again") == first
    assert first[0] != first[1]
    assert offsets(12, "other")[0] != first[0]


def test_a_rerun_leaves_no_old_sample_behind(ihp, block, tmp_path):
    simulate(ihp, ["tt"], 3, 5, ["dc"], ["dc"], 4, tmp_path)
    simulate(ihp, ["tt"], 1, 5, ["dc"], ["dc"], 4, tmp_path)
    folder = tmp_path / "opamp2s_sg13g2" / "tt"
    assert sorted(path.name for path in folder.iterdir()) == ["dc", "sample_1"]


def test_a_failed_run_is_reported_and_the_command_fails(ihp, block, tmp_path, capsys):
    status = command("opamp2s", "--kit", "ihp-sg13g2", "--corners", "tt,ss", "--mc", "2", "--seed", "11",
                     "--benches", "dc,gain,broken", "--mc-benches", "dc,broken", "--jobs", "3",
                     "--out", str(tmp_path))
    out, err = capsys.readouterr()
    assert status != 0
    assert "corners: tt, ss -> ss_hot" in out

    # the good runs are still reported
    gain = [line.split() for line in out.splitlines() if line.startswith("gain ")]
    assert gain == [["gain", "gain_db", f"{20 * math.log10(1.2):.5g}", f"{20 * math.log10(1.08):.5g}"]]
    assert [line.split() for line in out.splitlines() if line.startswith("broken ")] == [
        ["broken", "gain_db", "failed", "failed"]]
    assert not any(line.startswith("gain ") and "supply_v" in line for line in out.splitlines())
    statistics = [line.split() for line in out.splitlines() if line.startswith(("tt ", "ss_hot "))]
    assert [row[:3] + row[-3:] for row in statistics] == [
        ["tt", "dc", "idd_ua", "2", "of", "2"], ["tt", "dc", "vos_mv", "2", "of", "2"],
        ["tt", "broken", "gain_db", "0", "of", "2"],
        ["ss_hot", "dc", "idd_ua", "2", "of", "2"], ["ss_hot", "dc", "vos_mv", "2", "of", "2"],
        ["ss_hot", "broken", "gain_db", "0", "of", "2"]]
    assert statistics[2][3:5] == ["-", "-"]

    # the failed runs, their folders and first error lines
    folder = tmp_path / "opamp2s_sg13g2"
    assert "6 of 14 runs failed" in out
    for corner in ("tt", "ss_hot"):
        line = next(line for line in out.splitlines() if line.startswith(f"{corner}/broken "))
        assert str(folder / corner / "broken") in line
        assert "Error: unknown subckt" in line

    # progress, one line a run
    progress = [line for line in err.splitlines() if line.startswith("[")]
    assert len(progress) == 14
    assert sum("FAILED" in line for line in progress) == 6

    figures = rows(folder / "figures.csv")
    assert {(row["corner"], row["status"]) for row in figures if row["bench"] == "broken"} == {
        ("tt", "failed"), ("ss_hot", "failed")}
    assert all(row["value"] == "" for row in figures if row["status"] == "failed")
    assert any(row["figure"] == "supply_v" for row in figures)
    assert "## Failed runs" in (folder / "summary.md").read_text()


def test_a_clean_command_exits_zero(ihp, block, tmp_path, capsys):
    status = command("opamp2s", "--kit", "ihp-sg13g2", "--corners", "tt", "--benches", "dc,gain",
                     "--out", str(tmp_path))
    out, _ = capsys.readouterr()
    assert status == 0
    assert "failed" not in out
    assert f"wrote {tmp_path / 'opamp2s_sg13g2' / 'summary.md'}" in out


def test_the_extracted_netlist_is_used_when_asked(ihp, block, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    simulate(ihp, ["tt"], 0, 1, ["dc"], None, 2, "build/sim")
    with pytest.raises(KadriError, match="run the layout flow first"):
        simulate(ihp, ["tt"], 0, 1, ["dc"], None, 2, "build/sim", extracted=True)
    assert (tmp_path / "build" / "sim" / "opamp2s_sg13g2" / "tt" / "dc" / "run.log").is_file()

    extracted = tmp_path / "build" / "extracted" / "opamp2s.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text("* extracted stand-in\n" + (CASES / "pair_opamp.spice").read_text())
    result = simulate(ihp, ["tt"], 0, 1, ["dc"], None, 2, "build/sim", extracted=True)
    assert not result.failed
    copied = tmp_path / "build" / "sim" / "opamp2s_sg13g2" / "opamp2s.spice"
    assert copied.read_text().startswith("* extracted stand-in")

    extracted.write_text("* no subcircuit here\n")
    with pytest.raises(KadriError, match="no .subckt opamp2s"):
        simulate(ihp, ["tt"], 0, 1, ["dc"], None, 2, "build/sim", extracted=True)


# arguments that must stop the command

@pytest.mark.parametrize("arguments, message", [
    (("--kit", "nokit"), "kit 'nokit' is not installed"),
    (("--kit", "ihp-sg13g2", "--mc", "-1"), "--mc must be from 0"),
    (("--kit", "ihp-sg13g2", "--mc", "x"), "--mc must be a whole number"),
    (("--kit", "ihp-sg13g2", "--mc", "2.5"), "--mc must be a whole number"),
    (("--kit", "ihp-sg13g2", "--mc", str(MAX_SAMPLES + 1)), "--mc must be from 0"),
    (("--kit", "ihp-sg13g2", "--seed", "0"), "--seed must be from 1"),
    (("--kit", "ihp-sg13g2", "--seed", "-3"), "--seed must be from 1"),
    (("--kit", "ihp-sg13g2", "--jobs", "0"), "--jobs must be from 1"),
    (("--kit", "ihp-sg13g2", "--corners", "tt,slow"), "unknown corner 'slow'"),
    (("--kit", "ihp-sg13g2", "--benches", "dc,nosuch"), "unknown bench nosuch in --benches"),
    (("--kit", "ihp-sg13g2", "--mc-benches", "gains"), "unknown bench gains in --mc-benches"),
    (("--kit", "ihp-sg13g2", "--benches", "dc,dc"), "more than once"),
])
def test_bad_arguments_stop_the_command(block, tmp_path, capsys, arguments, message):
    assert command("opamp2s", *arguments, "--out", str(tmp_path)) == 1
    _, err = capsys.readouterr()
    assert message in err
    assert not (tmp_path / "opamp2s_sg13g2").exists()


def test_an_unknown_block_stops_the_command(capsys, tmp_path):
    assert command("opamp3s", "--kit", "ihp-sg13g2", "--out", str(tmp_path)) == 1
    assert "unknown block 'opamp3s'" in capsys.readouterr().err


def test_a_missing_design_file_stops_the_command(block, tmp_path, capsys):
    block.design_missing = True
    assert command("opamp2s", "--kit", "ihp-sg13g2", "--out", str(tmp_path)) == 1
    assert "designs/opamp2s_sg13g2.toml is missing" in capsys.readouterr().err
    assert not (tmp_path / "opamp2s_sg13g2").exists()
