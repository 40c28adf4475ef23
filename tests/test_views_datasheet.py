import re
import shutil
from pathlib import Path

import pytest

from kadri.errors import KadriError
from kadri.kits import get_kit
from kadri.views import datasheet
from kadri.views.build import make_views

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "views"
FIXTURES = Path(__file__).parent / "fixtures" / "signoff_opamp2s_sg13g2"
CONFIG = ROOT / "signoff" / "opamp2s_sg13g2.toml"


def datasheet_rows(text):
    """Rows of the datasheet's specification table: about -> (worst, unit, where, status)."""
    part = text.split("## Specification after extraction", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in part.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 6 and cells[0] not in ("Row", "---"):
            rows[cells[0]] = (float(cells[2]), cells[3], cells[4], cells[5])
    return rows


@pytest.mark.parametrize("short", ["sky130", "sg13g2"])
def test_datasheet_quotes_the_signoff_run_it_names(short, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = (ROOT / "doc" / f"datasheet_opamp2s_{short}.md").read_text()
    kept = Path("views") / "opamp2s" / short / datasheet.KEPT
    assert f"kept in {kept}" in text
    assert re.search(rf"`signoff run signoff/opamp2s_{short}\.toml` \(verdict SIGNOFF (PASS|OPEN),", text)
    rows, _ = datasheet.read_kept(kept, Path("signoff") / f"opamp2s_{short}.toml")
    quoted = datasheet_rows(text)
    assert set(quoted) == {row.about for row in rows}
    for row in rows:
        assert quoted[row.about] == (float(f"{row.worst:.5g}"), row.unit, row.where, row.status), row.name


def test_datasheet_plots_are_committed():
    for short in ("sky130", "sg13g2"):
        text = (ROOT / "doc" / f"datasheet_opamp2s_{short}.md").read_text()
        for image in re.findall(r"!\[[^]]*\]\(([^)]+)\)", text):
            path = ROOT / "doc" / image
            assert path.is_file() and path.stat().st_size < 100_000, image


def test_the_fixture_run_reads_whole():
    run = datasheet.read_signoff(FIXTURES, CONFIG)
    assert run.verdict == "OPEN"
    assert [row.name for row in run.rows][:3] == ["dc_gain", "unity_gain_bandwidth", "phase_margin"]


def signoff_folder(tmp_path, values=None, table=None, drop=None):
    folder = tmp_path / "signoff"
    shutil.copytree(FIXTURES, folder)
    if values:
        shutil.copyfile(CASES / values, folder / "spec" / "values.csv")
    if table:
        shutil.copyfile(CASES / table, folder / "spec" / "table.md")
    if drop:
        (folder / drop).unlink()
    return folder


@pytest.mark.parametrize("values, table, message", [
    ("values_garbled.csv", None, "is not a number"),
    ("values_header.csv", None, "header"),
    ("values_short_row.csv", None, "has 4 fields"),
    ("values_disagree.csv", None, "where its values run from"),
    ("values_empty.csv", None, "holds no value"),
    (None, "table_unknown_row.md", "no row of the configuration is about"),
    (None, "table_worst_not_a_value.md", "is none of its values"),
])
def test_garbled_signoff_output_fails(tmp_path, values, table, message):
    with pytest.raises(KadriError, match=message):
        datasheet.read_signoff(signoff_folder(tmp_path, values, table), CONFIG)


@pytest.mark.parametrize("drop", ["spec/values.csv", "spec/table.md", "report.json"])
def test_missing_signoff_output_fails(tmp_path, drop):
    with pytest.raises(KadriError, match="missing; run `signoff run"):
        datasheet.read_signoff(signoff_folder(tmp_path, drop=drop), CONFIG)


def test_datasheet_build_stops_on_a_garbled_values_file_before_any_run(tmp_path, monkeypatch):
    # make_views reads signoff's output first, so the characterisation never starts
    monkeypatch.chdir(ROOT)
    build = tmp_path / "build"
    shutil.copytree(signoff_folder(tmp_path, "values_garbled.csv"), build / "signoff" / "opamp2s_sg13g2")
    with pytest.raises(KadriError, match="is not a number"):
        make_views("opamp2s", get_kit("ihp-sg13g2"), ("datasheet",), tmp_path / "views", tmp_path / "doc", build)
    assert not (build / "characterise").exists()
    assert not (tmp_path / "views").exists() and not (tmp_path / "doc").exists()


@pytest.mark.parametrize("where", ["ss_hot", "tt"])
def test_offset_corner_is_the_signed_off_one(where):
    row = datasheet.SpecRow("offset", "input offset", "", 3.0, "mV", f"{where}, 3sigma of 40 samples",
                            -2.0, 3.0, "met")
    run = datasheet.SignoffRun("c", "PASS", "d", "x", [row], [], "", "")
    assert datasheet.offset_corner(run) == where


def test_mean_and_sigma_by_hand():
    mean, sigma = datasheet.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx((5 / 3) ** 0.5, abs=0)


def _preamble(path, pattern):
    lines = [line[2:] for line in path.read_text().splitlines() if line.startswith("# ")]
    for line in lines:
        match = re.search(pattern, line)
        if match:
            return match.groups()
    raise AssertionError(f"{path}: no line matches {pattern}")


def committed_inputs(short):
    """The characterisation and sign-off run behind the committed datasheet, read back from its files."""
    from kadri.views.build import places
    from kadri.views.characterise import (FIGURES_FILE, MODEL_CHECK_FILE, SAMPLES_FILE, Characterisation,
                                          read_figures)

    kit = get_kit({"sky130": "sky130", "sg13g2": "ihp-sg13g2"}[short])
    where = places("opamp2s", kit)
    figures_file, samples_file = where.committed / FIGURES_FILE, where.committed / SAMPLES_FILE
    commit, day = _preamble(figures_file, r"at (\S+) on (\S+)\. Do not edit")
    checksum, = _preamble(figures_file, r"sha256 ([0-9a-f]{64})\.")
    corner_command, = _preamble(figures_file, r"Corner runs: `(.*)`\.")
    sample_command, = _preamble(samples_file, r"Mismatch run: `(.*)`\.")
    figures = read_figures(figures_file)
    samples = [line.split(",") for line in samples_file.read_text().splitlines()[4:]]
    checks = [line.split(",") for line in (where.committed / MODEL_CHECK_FILE).read_text().splitlines()[4:]]
    result = Characterisation(
        kit=kit, netlist=None, checksum=checksum, commit=commit, day=day, corners=list(figures), figures=figures,
        folders={}, offset_corner=samples[0][0], samples=[(int(row[1]), row[3], float(row[2])) for row in samples],
        model_rows=[(row[0], row[1], float(row[2]), float(row[3]), float(row[4]), float(row[5]), row[6],
                     row[7] == "yes") for row in checks],
        corner_command=corner_command, sample_command=sample_command)
    text = (ROOT / "doc" / f"datasheet_opamp2s_{short}.md").read_text()
    verdict, report_day, layout = re.search(
        r"\(verdict SIGNOFF (\w+), report of (\S+), layout sha256 ([0-9a-f]{16})\.\.\.\)", text).groups()
    config = Path("signoff") / f"opamp2s_{short}.toml"
    rows, values = datasheet.read_kept(where.committed / datasheet.KEPT, config)
    signoff = datasheet.SignoffRun(str(config), verdict, report_day, layout, rows, values, "", "")
    return where, result, signoff, text


def render(where, result, signoff):
    from kadri.blocks.opamp2s.design import load_design

    short = where.kit.short
    plots = {key: Path("datasheet") / f"datasheet_opamp2s_{short}_{key}.png" for key in ("loop", "steps", "offset")}
    config = Path("signoff") / f"opamp2s_{short}.toml"
    return datasheet.document("opamp2s", where, load_design(where.kit), datasheet.kit_conditions(config), signoff,
                              result, where.views / datasheet.KEPT, plots)


@pytest.mark.parametrize("short", ["sky130", "sg13g2"])
def test_committed_datasheet_is_the_generator_output_of_the_committed_characterisation(short, monkeypatch):
    monkeypatch.chdir(ROOT)
    where, result, signoff, text = committed_inputs(short)
    assert render(where, result, signoff) == text


def test_a_kit_without_findings_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    where, result, signoff, _ = committed_inputs("sg13g2")
    monkeypatch.delitem(datasheet.FINDINGS, "sg13g2")
    with pytest.raises(KadriError, match="no findings for kit ihp-sg13g2"):
        render(where, result, signoff)
