import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kadri_cli import run_kadri

ROOT = Path(__file__).resolve().parent.parent

GOOD_PAIR = ["gen", "pair", "--kit", "sky130", "--dev", "nfet_01v8", "--w", "1", "--l", "1", "--name", "cli_pair"]
GOOD_PAIRS = {
    "sky130": GOOD_PAIR,
    "ihp-sg13g2": ["gen", "pair", "--kit", "ihp-sg13g2", "--dev", "sg13_lv_nmos", "--w", "4", "--l", "1",
                   "--name", "cli_pair"],
}
PMOS = {"sky130": "pfet_01v8", "ihp-sg13g2": "sg13_lv_pmos"}


def _files(folder):
    return sorted(path.name for path in folder.rglob("*")) if folder.exists() else []


@pytest.mark.parametrize("change", [
    ["--kit", "nokit"],
    ["--dev", "nfet_05v0"],
    ["--l", "0.1"],
    ["--w", "0.75"],
    ["--fingers", "3"],
    ["--pattern", "ABCA"],
    ["--no-guard"],
    ["--name", "9bad"],
])
def test_bad_input_exits_non_zero_and_writes_nothing(tmp_path, kit_name, change):
    arguments = list(GOOD_PAIRS[kit_name])
    for index in range(0, len(change), 2):
        option = change[index]
        if option in arguments and index + 1 < len(change):
            arguments[arguments.index(option) + 1] = change[index + 1]
        else:
            arguments += change[index:index + 2]
    out = tmp_path / "out"
    result = run_kadri(*arguments + ["--out", str(out)])
    assert result.returncode != 0
    assert result.stderr.startswith("kadri: ") or "usage" in result.stderr
    assert _files(out) == []


def test_bad_mirror_ratio_fails(tmp_path, kit_name):
    out = tmp_path / "out"
    result = run_kadri("gen", "mirror", "--kit", kit_name, "--dev", PMOS[kit_name], "--ratio", "1:0:4",
                       "--out", str(out))
    assert result.returncode != 0
    assert "zero" in result.stderr
    assert _files(out) == []


def test_missing_pdk_root_fails(tmp_path, kit_name):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    out = tmp_path / "out"
    result = run_kadri(*GOOD_PAIRS[kit_name] + ["--out", str(out)], env=env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert _files(out) == []


def test_magic_failure_leaves_the_old_cell_in_place(tmp_path, kit_name):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text("#!/bin/sh\necho 'magic: simulated crash' >&2\nexit 1\n")
    (fake / "magic").chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "out"
    out.mkdir()
    (out / "cli_pair.gds").write_bytes(b"previous good cell")
    result = run_kadri(*GOOD_PAIRS[kit_name] + ["--out", str(out)], env=env)
    assert result.returncode != 0
    assert "magic failed" in result.stderr
    assert _files(out) == ["cli_pair.gds"]
    assert (out / "cli_pair.gds").read_bytes() == b"previous good cell"


def test_views_of_a_kit_not_installed_fail_and_write_nothing(tmp_path):
    result = run_kadri("views", "opamp2s", "--kit", "nokit", "--out", str(tmp_path / "views"),
                       "--doc", str(tmp_path / "doc"))
    assert result.returncode != 0
    assert "not installed" in result.stderr and "sky130" in result.stderr and "ihp-sg13g2" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_views_symbol_and_lef_of_one_kit(tmp_path, kit):
    if not (ROOT / "build" / "opamp2s" / kit.short / "opamp2s.gds").is_file():
        pytest.fail(f"the {kit.short} op-amp layout is not built; run make all first")
    out = tmp_path / "views"
    result = run_kadri("views", "opamp2s", "--kit", kit.name, "--only", "symbol,lef", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert _files(out) == sorted([kit.short, "opamp2s", "opamp2s.lef", "opamp2s.sym"])
    assert f"wrote {out / 'opamp2s' / kit.short / 'opamp2s.lef'}" in result.stdout


def test_sim_of_a_kit_not_installed_fails():
    result = run_kadri("sim", "opamp2s", "--kit", "nokit")
    assert result.returncode != 0
    assert "not installed" in result.stderr


def test_good_pair_writes_four_files(tmp_path, kit):
    out = tmp_path / "out"
    result = run_kadri(*GOOD_PAIRS[kit.name] + ["--out", str(out)])
    assert result.returncode == 0, result.stderr
    assert _files(out) == ["cli_pair.gds", "cli_pair.placement", "cli_pair.spice", "cli_pair.tcl"]
    assert f"wrote {out / 'cli_pair.gds'}" in result.stdout


def test_gen_on_a_kit_not_installed_lists_the_installed_kits(tmp_path):
    out = tmp_path / "out"
    result = run_kadri("gen", "pair", "--kit", "nokit", "--dev", "sg13_lv_nmos", "--w", "4", "--l", "1",
                       "--out", str(out))
    assert result.returncode == 1
    assert result.stderr.startswith("kadri: kit 'nokit' is not installed")
    assert "(installed kits: sky130, ihp-sg13g2)" in result.stderr
    assert _files(out) == []


def test_width_off_the_sg13g2_unit_finger_fails(tmp_path, sg13g2):
    for width in (1.0, 3.0, 0.5):
        out = tmp_path / "out"
        arguments = list(GOOD_PAIRS["ihp-sg13g2"])
        arguments[arguments.index("--w") + 1] = f"{width:g}"
        result = run_kadri(*arguments + ["--out", str(out)])
        assert result.returncode == 1
        assert (f"kadri: width {width} um is not a whole multiple of the ihp-sg13g2 unit finger width of 2.0 um"
                in result.stderr)
        assert _files(out) == []


def test_bad_names_and_folders_fail_with_a_message(tmp_path):
    good = ["gen", "bjt-array", "--kit", "sky130", "--dev", "pnp_05v5", "--ratio", "1:8"]
    for name in ("c" * 65, "\u00e9t\u00e9"):
        out = tmp_path / "names"
        result = run_kadri(*good + ["--name", name, "--out", str(out)])
        assert result.returncode == 1 and result.stderr.startswith("kadri: cell name")
        assert _files(out) == []
    afile = tmp_path / "afile"
    afile.write_text("")
    result = run_kadri(*good + ["--out", str(afile)])
    assert result.returncode == 1 and "cannot be made" in result.stderr


def test_a_folder_in_the_way_leaves_nothing_behind(tmp_path):
    out = tmp_path / "out"
    (out / "blocked.gds").mkdir(parents=True)
    result = run_kadri("gen", "bjt-array", "--kit", "sky130", "--dev", "pnp_05v5", "--ratio", "1:8",
                   "--name", "blocked", "--out", str(out))
    assert result.returncode == 1 and "is a folder" in result.stderr
    assert _files(out) == ["blocked.gds"]


def _signoff(tmp_path, *arguments, status=0):
    """kadri signoff in a copy of the project's inputs, with a stand-in signoff first on PATH."""
    fake = Path(__file__).parent / "cases" / "fake_signoff"
    for folder in ("designs", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    env = dict(os.environ, PATH=f"{fake}{os.pathsep}{os.environ['PATH']}", FAKE_SIGNOFF_STATUS=str(status))
    return subprocess.run([sys.executable, "-m", "kadri.cli", "signoff", *arguments], cwd=tmp_path,
                          capture_output=True, text=True, env=env, timeout=300)


# the exit statuses pass through kit-neutral code, so ihp-sg13g2 tries one
@pytest.mark.parametrize("kit_name, status", [("sky130", 0), ("sky130", 1), ("sky130", 2), ("ihp-sg13g2", 1)])
def test_signoff_verb_builds_then_passes_signoff_through(tmp_path, kit, status):
    result = _signoff(tmp_path, "opamp2s", "--kit", kit.name, "--jobs", "2", status=status)
    assert result.returncode == status
    assert result.stdout == (f"fake signoff: run signoff/opamp2s_{kit.short}.toml -j 2\n"
                             "SIGNOFF FAIL fake\n")
    assert "fake signoff: stderr line" in result.stderr
    assert "not drawn yet" not in result.stderr
    assert (tmp_path / "build" / "opamp2s" / kit.short / "opamp2s.gds").is_file()
    assert (tmp_path / "build" / "benches" / f"opamp2s_{kit.short}" / "loop.sp").is_file()


def test_signoff_verb_says_when_a_kit_has_no_layout(tmp_path, monkeypatch, capsys):
    import dataclasses

    import kadri.blocks.opamp2s.build as block_build
    import kadri.kits
    from kadri.cli import main

    schematic_only = dataclasses.replace(kadri.kits.get_kit("ihp-sg13g2"), block_layouts=())
    for module in (kadri.kits, block_build):
        monkeypatch.setattr(module, "get_kit", lambda name: schematic_only)
    for folder in ("designs", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    monkeypatch.chdir(tmp_path)
    fake = Path(__file__).parent / "cases" / "fake_signoff"
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    assert main(["signoff", "opamp2s", "--kit", "ihp-sg13g2"]) == 0
    err = capsys.readouterr().err
    assert "ihp-sg13g2 layout of opamp2s is not drawn yet" in err
    assert "judges the schematic only" in err
    assert (tmp_path / "build" / "opamp2s" / "sg13g2" / "opamp2s.spice").is_file()
    assert not list((tmp_path / "build").rglob("*.gds"))


@pytest.mark.parametrize("arguments, message", [
    (["opamp2s", "--kit", "nokit"], "not installed"),
    (["opamp2s", "--kit", "sky130", "--jobs", "0"], "--jobs must be 1 or more"),
])
def test_signoff_verb_refuses_bad_input(tmp_path, arguments, message):
    result = _signoff(tmp_path, *arguments)
    assert result.returncode == 1
    assert message in result.stderr
    assert "fake signoff" not in result.stdout
