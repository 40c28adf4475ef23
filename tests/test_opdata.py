import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kadri import KadriError
from kadri.kits import get_kit
from kadri.kits.data import opdata as generator
from kadri.kits.spice import ngspice_env
from kadri.opdata import COLUMNS, DATA, POLARITIES, Table

ROOT = Path(__file__).resolve().parent.parent
KITS = ("sky130", "ihp-sg13g2")


def ngspice(kit, folder, lines):
    """Runs one deck of kit devices and returns its printed scalars."""
    folder.mkdir(parents=True, exist_ok=True)
    kit.spice.prepare(folder)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=ngspice_env(kit),
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    return [(name.lower(), float(value))
            for name, value in re.findall(r"^(@\S+)\s*=\s*(\S+)\s*$", result.stdout, re.M)]


# committed tables against the models

@pytest.mark.parametrize("kit_name,corner_name,length,vds,vgs", [
    ("sky130", "tt", 1, 0.6, 0.8),
    ("sky130", "tt", 4, 0.2, 0.5),
    ("sky130", "ss_hot", 2, 0.9, 1.1),
    ("ihp-sg13g2", "tt", 1, 0.45, 0.5),
    ("ihp-sg13g2", "tt", 8, 0.1, 0.3),
    ("ihp-sg13g2", "ff_cold", 2, 0.6, 0.7),
])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_table_point_is_a_direct_operating_point(tmp_path, kit_name, corner_name, length, vds, vgs, polarity):
    kit = get_kit(kit_name)
    corner = kit.corner(corner_name)
    row = Table.load(kit, polarity, corner_name).at(length, vds, vgs=vgs)

    # absolute node voltages here, not the generator's sources from the rail
    if polarity == "n":
        supplies = [f"vg g 0 {vgs}", f"vd d 0 {vds}"]
        device = kit.spice.mos("m1", "n", "d", "g", "0", "0", kit.unit_width, length)
    else:
        supplies = [f"vs vdd 0 {corner.vdd}", f"vg g 0 {corner.vdd - vgs:.6g}", f"vd d 0 {corner.vdd - vds:.6g}"]
        device = kit.spice.mos("m1", "p", "d", "g", "vdd", "vdd", kit.unit_width, length)
    quantities = ("id", "gm", "gds", "cgg")
    vectors = [kit.spice.op_vector("xm1", polarity, quantity) for quantity in quantities]
    printed = dict(ngspice(kit, tmp_path, ["* direct operating point", kit.spice.header(corner), *supplies, device,
                                           ".control", "op", f"print {' '.join(vectors)}", ".endc", ".end"]))
    for quantity, vector in zip(quantities, vectors):
        direct = abs(printed[vector.lower()])
        assert row[quantity] == pytest.approx(direct, rel=0.01), quantity


def test_two_fingers_carry_twice_one_on_sg13g2(tmp_path):
    kit = get_kit("ihp-sg13g2")
    corner = kit.corner("tt")
    unit = kit.unit_width
    shapes = {"one": (unit, 1), "two": (2 * unit, 2), "wide": (8 * unit, 1)}
    devices, vectors = [], {}
    for polarity, rail, model in (("n", "0", kit.spice.nmos), ("p", "vdd", kit.spice.pmos)):
        for name, (width, fingers) in shapes.items():
            instance = f"{polarity}{name}"
            devices.append(f"X{instance} d{polarity} g{polarity} {rail} {rail} {model} w={width:g}u l=1u ng={fingers}")
            vectors[(polarity, name)] = kit.spice.op_vector(f"x{instance}", polarity, "id")
    lines = ["* finger scaling", kit.spice.header(corner), f"vs vdd 0 {corner.vdd}",
             "vgn gn 0 0.5", "vdn dn 0 0.6", "vgp vdd gp 0.5", "vdp vdd dp 0.6", *devices, ".control"]
    for vgs in (0.5, 0.8):
        lines += [f"alter vgn dc = {vgs}", f"alter vgp dc = {vgs}", "op", f"print {' '.join(vectors.values())}"]
    lines += [".endc", ".end"]
    printed = ngspice(kit, tmp_path, lines)
    assert len(printed) == 2 * len(vectors)

    for step, vgs in enumerate((0.5, 0.8)):
        current = {key: abs(value) for key, (_, value) in zip(vectors, printed[step * len(vectors):])}
        for polarity in "np":
            assert current[(polarity, "two")] == pytest.approx(2 * current[(polarity, "one")], rel=0.02)
        wide = current[("p", "wide")] / current[("p", "one")]
        print(f"sg13_lv_pmos L = 1 um, |VGS| = {vgs} V: one {8 * unit:g} um finger carries {wide:.2f} units, not 8")
        assert wide < 0.95 * 8


def test_every_committed_table_loads_with_its_grid():
    for kit_name in KITS:
        kit = get_kit(kit_name)
        for polarity in POLARITIES:
            for corner in kit.corners:
                table = Table.load(kit, polarity, corner.name)
                assert table.lengths == tuple(float(length) for length in generator.LENGTHS[kit_name])
                assert table.vds == tuple(float(vds) for vds in generator.VDS[kit_name])
                assert table.vgs[0] == 0.1
                assert table.vgs[-1] >= max(corner.vdd, kit.corner("tt").vdd)
                header = (DATA / f"{table.name}.csv").read_text().split("\nl_um")[0]
                assert f"--kit {kit_name}" in header
                assert f"corner {corner.name}: process {corner.process}, vdd {corner.vdd:g} V" in header


# The full grid at 4 digits takes 130 to 190 kB a table, which is over the
# 100 kB that the tables were meant to stay under.
@pytest.mark.xfail(strict=True, reason="kadri:miss:opdata_table_size")
def test_tables_stay_under_100_kb():
    sizes = {path.name: path.stat().st_size for path in DATA.glob("*.csv")}
    assert len(sizes) == 20
    assert max(sizes.values()) <= 100_000, sizes


def test_committed_tables_match_a_fresh_run(tmp_path):
    generator.generate(KITS, len(os.sched_getaffinity(0)), tmp_path / "out", tmp_path / "work")
    for path in sorted((tmp_path / "out").glob("*.csv")):
        fresh = [line for line in path.read_text().splitlines() if not line.startswith("# command:")]
        committed = [line for line in (DATA / path.name).read_text().splitlines()
                     if not line.startswith("# command:")]
        assert fresh == committed, path.name
    assert len(list((tmp_path / "out").glob("*.csv"))) == 20


# look-up on a made-up table with a leakage floor, so gm/ID has a peak

def made_up_rows(lengths=(1, 2), voltages=(0.1, 0.5, 0.9)):
    rows = []
    for length in lengths:
        for vds in voltages:
            for step in range(19):
                vgs = round(0.1 + 0.05 * step, 4)
                vth = 0.4 - 0.05 * vds
                slope = 2 * 1.3 * 0.026
                x = (vgs - vth) / slope
                scale = 2e-6 / length * (1 + 0.1 * vds)
                current = 1e-9 + scale * math.log1p(math.exp(x)) ** 2
                gm = scale * 2 * math.log1p(math.exp(x)) / (1 + math.exp(-x)) / slope
                values = {"l_um": length, "vds": vds, "vgs": vgs, "id": current, "gm": gm, "gds": 0.05 * current / length,
                          "gm_id": gm / current, "vth": vth, "vdsat": 0.05 + 0.5 * max(vgs - vth, 0),
                          "cgg": 2e-15 * length, "cgs": 1.5e-15 * length, "cgd": 1e-17 * vgs, "cdd": 1e-17 * vgs}
                rows.append([f"{values[name]:.4g}" for name in COLUMNS])
    return rows


def write_table(path, rows=None, header="# Generated by a test.", columns=COLUMNS):
    rows = made_up_rows() if rows is None else rows
    lines = [header, ",".join(columns)] + [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def made_up(tmp_path):
    return Table.read(write_table(tmp_path / "made_up.csv"))


def test_grid_points_come_back_as_written(made_up):
    row = made_up.at(2, 0.5, vgs=0.6)
    assert made_up.lengths == (1.0, 2.0)
    line = next(line for line in made_up_rows() if line[:3] == ["2", "0.5", "0.6"])
    for name, text in zip(COLUMNS[3:], line[3:]):
        if name != "gm_id":
            assert row[name] == float(text), name
    assert row["gm_id"] == pytest.approx(float(line[COLUMNS.index("gm_id")]), rel=2e-3)


def test_current_is_interpolated_in_log_and_the_rest_linearly(made_up):
    low, high, middle = (made_up.at(1, 0.5, vgs=vgs) for vgs in (0.3, 0.35, 0.325))
    assert middle["id"] == pytest.approx(math.sqrt(low["id"] * high["id"]), rel=1e-12)
    assert middle["gm"] == pytest.approx(0.5 * (low["gm"] + high["gm"]), rel=1e-12)
    assert middle["gm_id"] == pytest.approx(middle["gm"] / middle["id"], rel=1e-12)


@pytest.mark.parametrize("quantity", ["id", "vth"])
def test_vds_interpolation_lies_between_its_grid_points(made_up, quantity):
    # id rises with VDS and vth falls with it, so both orders are covered
    first, second = made_up.at(1, 0.1, vgs=0.5)[quantity], made_up.at(1, 0.5, vgs=0.5)[quantity]
    assert first != second
    middle = made_up.at(1, 0.3, vgs=0.5)[quantity]
    assert min(first, second) < middle < max(first, second)
    assert middle == pytest.approx(0.5 * (first + second), rel=1e-12)


@pytest.mark.parametrize("quantity", ["id", "gds"])
def test_vds_interpolation_of_a_committed_table_lies_between(quantity):
    table = Table.load(get_kit("sky130"), "n", "tt")
    first, second = table.at(1, 0.4, vgs=0.8)[quantity], table.at(1, 0.6, vgs=0.8)[quantity]
    assert first != second
    assert min(first, second) < table.at(1, 0.5, vgs=0.8)[quantity] < max(first, second)


def test_lookup_by_current_inverts_vgs(made_up):
    wanted = made_up.at(2, 0.7, vgs=0.437)
    found = made_up.at(2, 0.7, id=wanted["id"])
    assert found["vgs"] == pytest.approx(0.437, abs=1e-9)
    assert made_up.at(2, 0.7, id=made_up.at(2, 0.7, vgs=0.4)["id"])["vgs"] == pytest.approx(0.4, abs=1e-9)


def test_lookup_by_gm_id_takes_the_strong_side_of_the_peak(made_up):
    ratios = [made_up.at(1, 0.3, vgs=vgs)["gm_id"] for vgs in made_up.vgs]
    peak = max(range(len(ratios)), key=ratios.__getitem__)
    assert 0 < peak < len(ratios) - 1
    target = 0.5 * (ratios[0] + ratios[peak])
    assert ratios[0] < target < ratios[peak]
    found = made_up.at(1, 0.3, gm_id=target)
    assert found["vgs"] > made_up.vgs[peak]
    assert found["gm_id"] == pytest.approx(target, rel=1e-9)
    assert made_up.at(1, 0.3, gm_id=ratios[peak])["vgs"] == made_up.vgs[peak]


def test_lookup_by_gm_id_on_committed_tables():
    for kit_name, vds in (("sky130", 0.6), ("ihp-sg13g2", 0.45)):
        for polarity in POLARITIES:
            row = Table.load(get_kit(kit_name), polarity, "tt").at(1, vds, gm_id=10)
            assert row["gm_id"] == pytest.approx(10, rel=1e-9)
            assert row["gm"] / row["gds"] > 20


def test_limits_of_the_grid(made_up):
    currents = [made_up.at(1, 0.9, vgs=vgs)["id"] for vgs in (0.1, 1.0)]
    ratios = [made_up.at(1, 0.9, vgs=vgs)["gm_id"] for vgs in made_up.vgs]
    made_up.at(1, 0.1, vgs=0.1)
    made_up.at(1, 0.9, vgs=1.0)
    made_up.at(1, 0.9, id=currents[0])
    made_up.at(1, 0.9, id=currents[1])
    made_up.at(1, 0.9, gm_id=ratios[-1])
    made_up.at(1, 0.9, gm_id=max(ratios))
    past = [dict(vds=0.0999, vgs=0.5), dict(vds=0.9001, vgs=0.5), dict(vds=0.5, vgs=0.0999), dict(vds=0.5, vgs=1.0001),
            dict(vds=0.9, id=currents[0] * 0.999), dict(vds=0.9, id=currents[1] * 1.001),
            dict(vds=0.9, gm_id=ratios[-1] * 0.999), dict(vds=0.9, gm_id=max(ratios) * 1.001)]
    for arguments in past:
        with pytest.raises(KadriError, match="outside"):
            made_up.at(1, **arguments)


@pytest.mark.parametrize("length", [0.5, 1.001, 1.5, 3])
def test_lengths_off_the_grid_fail(made_up, length):
    with pytest.raises(KadriError, match=r"not on the grid \(1, 2 um\)"):
        made_up.at(length, 0.5, vgs=0.5)


@pytest.mark.parametrize("arguments", [{}, dict(vgs=0.5, id=1e-6), dict(vgs=float("nan")), dict(vgs="0.5")])
def test_odd_requests_fail(made_up, arguments):
    with pytest.raises(KadriError):
        made_up.at(1, 0.5, **arguments)


def test_missing_tables_fail(tmp_path):
    kit = get_kit("sky130")
    with pytest.raises(KadriError, match="missing"):
        Table.load(kit, "n", "tt", folder=tmp_path)
    with pytest.raises(KadriError, match="no corner"):
        Table.load(kit, "n", "nocorner")
    with pytest.raises(KadriError, match="polarity"):
        Table.load(kit, "x", "tt")
    with pytest.raises(KadriError, match="missing"):
        Table.read(tmp_path / "nothing.csv")
    assert Table.load("sky130", "p", "ss_hot").lengths == (0.5, 1, 2, 4)


def garbled(rows, line, column, text):
    rows = [list(row) for row in rows]
    rows[line][COLUMNS.index(column)] = text
    return rows


@pytest.mark.parametrize("change,message", [
    (dict(rows=garbled(made_up_rows(), 7, "gm", "1.2e-6x")), "not a number"),
    (dict(rows=garbled(made_up_rows(), 7, "gds", "nan")), "not a finite magnitude"),
    (dict(rows=garbled(made_up_rows(), 7, "cgg", "-1e-15")), "not a finite magnitude"),
    (dict(rows=garbled(made_up_rows(), 7, "gm_id", "3.5")), "is not gm/id"),
    (dict(rows=garbled(made_up_rows(), 7, "cdd", "")), "not a number"),
    (dict(rows=garbled(made_up_rows(), 0, "id", "0")), "above zero"),
    (dict(rows=[row[:-1] for row in made_up_rows()], columns=COLUMNS[:-1]), "missing cdd"),
    (dict(rows=[row[:-1] for row in made_up_rows()]), "fields"),
    (dict(header="# a table of operating points"), "generated"),
    (dict(rows=made_up_rows()[1:]), "VGS points"),
    (dict(rows=made_up_rows()[:-19]), "no points at L = 2 um, VDS = 0.9 V"),
    (dict(rows=made_up_rows(voltages=(0.5,))), "two VDS"),
    (dict(rows=[]), "no operating points"),
])
def test_garbled_tables_fail(tmp_path, change, message):
    with pytest.raises(KadriError, match=message):
        Table.read(write_table(tmp_path / "garbled.csv", **change))


def test_falling_current_fails(tmp_path):
    rows = made_up_rows()
    rows[3], rows[4] = rows[4][:2] + rows[3][2:3] + rows[4][3:], rows[3][:2] + rows[4][2:3] + rows[3][3:]
    with pytest.raises(KadriError, match="id does not rise"):
        Table.read(write_table(tmp_path / "falling.csv", rows))


# the generator

def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")


def run_generator(tmp_path, env, *kits):
    out = tmp_path / "out"
    out.mkdir(exist_ok=True)
    existing = {}
    for name in ("sg13g2_nmos_tt.csv", "sg13g2_pmos_ss_hot.csv"):
        shutil.copyfile(DATA / name, out / name)
        existing[name] = ((out / name).read_bytes(), (out / name).stat().st_mtime_ns)
    arguments = [sys.executable, "-m", "kadri.kits.data.opdata", "--jobs", "2", "--out", str(out),
                 "--work", str(tmp_path / "work")]
    for kit in kits:
        arguments += ["--kit", kit]
    result = subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    after = {path.name: (path.read_bytes(), path.stat().st_mtime_ns) for path in out.iterdir()}
    return result, existing == after


def test_generator_fails_when_ngspice_fails(tmp_path):
    env = fake_ngspice(tmp_path / "bin", "exit 1")
    result, untouched = run_generator(tmp_path, env, "ihp-sg13g2")
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert untouched


def test_generator_writes_nothing_when_one_run_fails(tmp_path):
    real = shutil.which("ngspice")
    assert real
    env = fake_ngspice(tmp_path / "bin", f'grep -q pmos_ss_hot "$2" 2>/dev/null && exit 3\nexec {real} "$@"')
    result, untouched = run_generator(tmp_path, env, "ihp-sg13g2")
    assert result.returncode != 0
    assert "sg13g2_pmos_ss_hot: ngspice exited with status 3" in result.stderr
    assert "1 of 10 runs failed" in result.stderr
    assert untouched


def test_generator_fails_on_a_complaint_with_a_clean_exit(tmp_path):
    real = shutil.which("ngspice")
    env = fake_ngspice(tmp_path / "bin", f'[ "$1" = -v ] && exec {real} -v\necho "Error: no such vector"\nexit 0')
    result, untouched = run_generator(tmp_path, env, "ihp-sg13g2")
    assert result.returncode != 0
    assert "Error: no such vector" in result.stderr
    assert untouched


def test_generator_output_is_parsed_strictly(tmp_path):
    names = ["@a[id]", "@a[gm]"]
    grid = [0.1, 0.125]
    path = tmp_path / "vds0.txt"
    good = " v-sweep @a[id] @a[gm]\n 1.0e-01 1e-6 2e-5\n 1.25e-01 2e-6 3e-5\n"
    path.write_text(good)
    assert generator.read_sweep(path, names, grid)[1] == [0.125, 2e-6, 3e-5]
    for text, message in [(good.replace("2e-5", "nan"), "not finite"), (good.replace("2e-5", "2e-5x"), "not a number"),
                          (good.replace(" 3e-5", ""), "values"), (good.rsplit("\n", 2)[0], "points"),
                          (good.replace("@a[gm]", "@b[gm]"), "saved vectors"),
                          (good.replace("1.25e-01", "1.5e-01"), "points")]:
        path.write_text(text)
        with pytest.raises(KadriError, match=message):
            generator.read_sweep(path, names, grid)
    with pytest.raises(KadriError, match="not written"):
        generator.read_sweep(tmp_path / "vds9.txt", names, grid)


def test_unknown_kit_is_refused(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kadri.kits.data.opdata", "--kit", "nokit",
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())
