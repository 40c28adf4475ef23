"""Characterisation of the extracted op-amp for its datasheet and its behavioural model."""

import csv
import hashlib
import io
import math
import shutil
import subprocess
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

from kadri.errors import KadriError

CORNERS = "tt,ss,ff,sf,fs"
SEED = 11
SAMPLES = 40
FIGURES_FILE = "characterisation.csv"
SAMPLES_FILE = "offset_samples.csv"
MODEL_CHECK_FILE = "model_check.csv"

# the model's slew currents are scaled until its slew bench reads within this of the transistor level
SLEW_STEPS = 3
SLEW_CLOSE = 0.005


@dataclass
class Characterisation:
    kit: object
    netlist: Path
    checksum: str
    commit: str
    day: str
    corners: list                        # corner names in order
    figures: dict                        # corner -> bench -> figure -> value
    folders: dict                        # (corner, bench) -> run folder
    offset_corner: str
    samples: list                        # (sample, run folder, vos_mv) at offset_corner
    parameters: dict = field(default_factory=dict)
    fit_error: float = None
    model_rows: list = field(default_factory=list)
    corner_command: str = ""
    sample_command: str = ""
    files: dict = field(default_factory=dict)
    signoff: object = None               # the sign-off run the datasheet quotes


def commit_of(root="."):
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=root,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise KadriError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def extract(block, kit, folder):
    """signoff's extracted netlist of the block, copied aside, since both kits extract to one path."""
    from kadri.sim import check_kit

    if shutil.which("signoff") is None:
        raise KadriError("signoff is not on PATH, so the block cannot be extracted")
    config = f"signoff/{block}_{kit.short}.toml"
    result = subprocess.run(["signoff", "extract", config], capture_output=True, text=True, timeout=1200)
    source = Path("build/extracted") / f"{block}.spice"
    if result.returncode != 0 or not source.is_file():
        raise KadriError(f"signoff extract {config} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{block}.spice"
    shutil.copyfile(source, netlist)
    check_kit(netlist.read_text(errors="replace"), kit, netlist)
    return netlist


def _failed(simulation, what):
    if simulation.failed:
        listed = "; ".join(f"{result.name}: {result.error}" for result in simulation.failed[:5])
        raise KadriError(f"{len(simulation.failed)} runs of the {what} failed ({listed})")


def characterise(block, where, offset_corner, jobs=None):
    """Every bench at the five corners on the extracted netlist, the offset over mismatch at
    offset_corner, the model's parameters and the model against the transistor level."""
    from kadri.blocks.opamp2s.benches import BENCHES
    from kadri.blocks.opamp2s.design import load_design, spice_number
    from kadri.sim import free_cores, resolve_corners, simulate

    kit = where.kit
    jobs = jobs or free_cores()
    design = load_design(kit)
    netlist = extract(block, kit, where.runs)
    checksum = hashlib.sha256(netlist.read_bytes()).hexdigest()
    corners = [corner.name for _, corner in resolve_corners(kit, CORNERS)]

    # every bench at the five corners, then the offset over mismatch
    out = where.runs / "corners"
    corner_run = simulate(kit, CORNERS, 0, 1, BENCHES, jobs=jobs, out=out, netlist=netlist)
    _failed(corner_run, "corner runs")
    sample_out = where.runs / "offset"
    sample_run = simulate(kit, offset_corner, SAMPLES, SEED, ("dc",), ("dc",), jobs=jobs, out=sample_out,
                          netlist=netlist)
    _failed(sample_run, "mismatch samples")

    result = Characterisation(
        kit=kit, netlist=netlist, checksum=checksum, commit=commit_of(), day=date.today().isoformat(),
        corners=corners, figures=corner_run.figures,
        folders={key: value.folder for key, value in corner_run.corner_results.items()},
        offset_corner=offset_corner,
        samples=[(index, run.folder, run.figures["vos_mv"])
                 for (_, index, _), run in sample_run.sample_results.items()],
        corner_command=f"kadri sim {block} --kit {kit.name} --netlist {netlist} --corners {CORNERS} --out {out}",
        sample_command=(f"kadri sim {block} --kit {kit.name} --netlist {netlist} --corners {offset_corner} "
                        f"--benches dc --mc {SAMPLES} --seed {SEED} --out {sample_out}"))
    fit_model(result, design, spice_number(design.ibias, "A", "bias reference ibias"), where)
    result.files = files_of(result, where)
    return result


def fit_model(result, design, ibias, where):
    """Model parameters from the tt figures, the slew currents set by the model's own slew bench,
    and the model against the transistor level at tt."""
    from kadri.views import veriloga

    points = veriloga.read_loop_gain(result.folders["tt", "loop"] / "loop_gain.txt")
    values, result.fit_error = veriloga.parameters_from(result.figures["tt"], design.vcm, ibias, points)
    target = result.figures["tt"]["slew"]
    folder = where.build / "fit"
    source = folder / veriloga.MODEL_FILE
    for step in range(SLEW_STEPS + 1):
        folder.mkdir(parents=True, exist_ok=True)
        source.write_text(veriloga.model_text(values, result.kit, "the characterisation's slew fit", "its figures"))
        osdi = veriloga.compile_model(source, folder / "opamp2s.osdi")
        model = veriloga.run_model(result.kit, design, osdi, folder / f"step_{step}", jobs=4)
        rates = {"sr_rise": "slew_rise_vus", "sr_fall": "slew_fall_vus"}
        errors = {name: model["slew"][figure] / target[figure] - 1 for name, figure in rates.items()}
        if all(abs(error) <= SLEW_CLOSE for error in errors.values()) or step == SLEW_STEPS:
            break
        for name, error in errors.items():
            values[name] /= 1 + error
    result.parameters = values
    result.model_rows = veriloga.compare(model, result.figures["tt"])


# files

def _csv(header, rows, preamble):
    stream = io.StringIO()
    for line in preamble:
        stream.write(f"# {line}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    return stream.getvalue()


def preamble(result, command):
    return [f"Generated by `{command}` at {result.commit} on {result.day}. Do not edit: rerun the command.",
            f"Extracted netlist {result.netlist}, sha256 {result.checksum}."]


def files_of(result, where):
    from kadri.views import veriloga
    from kadri.views.build import view_command

    command = view_command("opamp2s", result.kit)
    rows = []
    for corner in result.corners:
        for bench, figures in result.figures[corner].items():
            for name, value in figures.items():
                rows.append([corner, bench, name, repr(value), result.folders[corner, bench]])
    files = {
        where.views / FIGURES_FILE: _csv(["corner", "bench", "figure", "value", "folder"], rows,
                                             preamble(result, command) + [f"Corner runs: `{result.corner_command}`."]),
        where.views / SAMPLES_FILE: _csv(
            ["corner", "sample", "vos_mv", "folder"],
            [[result.offset_corner, index, repr(value), folder] for index, folder, value in result.samples],
            preamble(result, command) + [f"Mismatch run: `{result.sample_command}`."]),
        where.views / MODEL_CHECK_FILE: _csv(
            ["bench", "figure", "model", "transistor_level", "difference", "allowed", "unit", "agrees"],
            [[bench, name, repr(ours), repr(theirs), f"{difference:.4g}", allowed, unit, "yes" if agrees else "no"]
             for bench, name, ours, theirs, difference, allowed, unit, agrees in result.model_rows],
            preamble(result, command) + ["The model in the benches at tt against the corner runs at tt."]),
        where.views / veriloga.PARAMETERS_FILE: veriloga.parameters_text(
            result.parameters, preamble(result, command) + [
                f"From the tt figures of `{result.corner_command}`, the loop gain fitted with",
                f"an RMS error of {result.fit_error:.3g} (dB, and degrees over 5) from fu/10 to 2 fu,",
                "and the slew currents scaled until the model's slew bench reads within 0.5%."]),
    }
    return files


def read_figures(path):
    """corner -> bench -> figure -> value from a committed characterisation file."""
    path = Path(path)
    if not path.is_file():
        raise KadriError(f"characterisation file {path} is missing; run kadri views with the datasheet")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    figures = {}
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["corner", "bench", "figure", "value", "folder"]:
        raise KadriError(f"{path}: header {reader.fieldnames} is not corner,bench,figure,value,folder")
    for number, row in enumerate(reader, 2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise KadriError(f"{path}: row {number} has no number for {row.get('figure')}") from None
        if not math.isfinite(value):
            raise KadriError(f"{path}: row {number}: {row['figure']} is {value}")
        figures.setdefault(row["corner"], {}).setdefault(row["bench"], {})[row["figure"]] = value
    if not figures:
        raise KadriError(f"{path} holds no figure")
    return figures
