"""kadri study crossings: the op-amp's binding benches at every crossing of the specification's ranges."""

import csv
import hashlib
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kadri.blocks.opamp2s.design import design_path, spice_number
from kadri.errors import KadriError
from kadri.sim import (BLOCK, EXTRACTED, check_kit, free_cores, markdown_table, names, report_progress,
                        text_table, whole_number)
from kadri.spice.runner import Run, run_many
from kadri.study.corners import crossings as kit_crossings
from kadri.study.corners import family

OUT = Path("build/study/crossings")
SIGNOFF = Path("signoff")
LOCKED = "locked"

# The study runs without mismatch, so dc.vos_mv is held to the systematic_offset row
# and the sampled offset row is left to signoff.
REQUIRED_ROWS = ("dc_gain", "unity_gain_bandwidth", "phase_margin", "cmrr", "supply_current",
                 "systematic_offset")


@dataclass(frozen=True)
class Limit:
    row: str
    figure: str             # bench.figure
    low: float = None
    high: float = None
    unit: str = ""

    def missed(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def margin(self, value):
        """Distance inside the nearer limit, negative outside; the worst value has the lowest."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".rstrip()
        if self.low is not None:
            return f">= {self.low:g} {self.unit}".rstrip()
        return f"<= {self.high:g} {self.unit}".rstrip()


@dataclass
class Limits:
    config: Path
    include: Path
    rows: list              # Limit, binding rows without samples
    sampled: list           # names of binding rows with mismatch samples, not judged here

    def of(self, figure):
        return [limit for limit in self.rows if limit.figure == figure]

    @property
    def benches(self):
        from kadri.blocks.opamp2s.benches import FIGURES

        judged = {limit.figure.split(".")[0] for limit in self.rows}
        return tuple(bench for bench in FIGURES if bench in judged)


@dataclass
class Netlist:
    kind: str               # schematic, extracted or netlist
    source: str             # where it came from, for the report
    text: bytes

    @property
    def sha(self):
        return hashlib.sha256(self.text).hexdigest()[:12]


@dataclass
class Miss:
    corner: str
    family: str
    limit: Limit
    value: float


@dataclass
class Worst:
    limit: Limit
    value: float
    corner: str


@dataclass
class Study:
    kit: object
    folder: Path
    command: str
    netlist: Netlist
    limits: Limits
    corners: list           # (family, Corner)
    benches: tuple
    design: object = None
    design_commit: str = ""
    head_commit: str = ""
    results: dict = field(default_factory=dict)     # (corner, bench) -> Result
    seconds: float = 0.0

    def value(self, corner, figure):
        bench, name = figure.split(".")
        return self.results[corner, bench].figures[name]

    @property
    def figures(self):
        from kadri.blocks.opamp2s.benches import FIGURES

        return [f"{bench}.{name}" for bench in self.benches for name in FIGURES[bench]]

    def misses(self):
        found = []
        for group, corner in self.corners:
            for limit in self.limits.rows:
                value = self.value(corner.name, limit.figure)
                if limit.missed(value):
                    found.append(Miss(corner.name, group, limit, value))
        return found

    def worst(self, locked):
        """The worst value of every row over the crossings (locked=False) or the locked corners."""
        chosen = [corner.name for group, corner in self.corners if (group == LOCKED) == locked]
        return [worst_of(limit, [(name, self.value(name, limit.figure)) for name in chosen])
                for limit in self.limits.rows]


def worst_of(limit, values):
    """The value with the lowest margin to the row's limits; the first of equal ones."""
    if not values:
        raise KadriError(f"no value to judge for row {limit.row}")
    name, value = min(values, key=lambda pair: limit.margin(pair[1]))
    return Worst(limit, value, name)


# limits

def _number(row, key, where):
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KadriError(f"{where}: row {row.get('name')!r} has {key} = {value!r}, not a number")
    return float(value)


def _read_toml(path):
    if not path.is_file():
        raise KadriError(f"{path} is missing; run kadri from the project's root")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KadriError(f"{path} is not readable TOML: {error}") from error


def read_limits(kit, config=None):
    """The binding rows of the op-amp's configuration and the limits file it includes."""
    from kadri.blocks.opamp2s.benches import FIGURES

    config = Path(config) if config else SIGNOFF / f"{BLOCK}_{kit.short}.toml"
    data = _read_toml(config)
    include = data.get("include")
    if not isinstance(include, str) or not include:
        raise KadriError(f"{config} includes no limits file")
    include = Path(include)
    included = _read_toml(include)
    if included.get("kit") != kit.name:
        raise KadriError(f"{include} is the specification of kit {included.get('kit')!r}, not {kit.name}")
    _check_corners(kit, include, included.get("corner", []))

    rows, sampled = [], []
    for where, entries in ((include, included.get("spec", [])), (config, data.get("spec", []))):
        if not isinstance(entries, list):
            raise KadriError(f"{where}: spec is not a list of [[spec]] rows")
        for row in entries:
            if not isinstance(row, dict) or not isinstance(row.get("name"), str):
                raise KadriError(f"{where}: a [[spec]] row has no name")
            stretch = row.get("stretch", False)
            if not isinstance(stretch, bool):
                raise KadriError(f"{where}: row {row['name']} has stretch = {stretch!r}")
            if stretch:
                continue
            figure = row.get("figure")
            bench, _, name = figure.partition(".") if isinstance(figure, str) else ("", "", "")
            if name not in FIGURES.get(bench, ()):
                raise KadriError(f"{where}: row {row['name']} names figure {figure!r}, which no bench prints")
            low, high = _number(row, "min", where), _number(row, "max", where)
            if low is None and high is None:
                raise KadriError(f"{where}: row {row['name']} has neither min nor max")
            if low is not None and high is not None and low > high:
                raise KadriError(f"{where}: row {row['name']} has min {low:g} above max {high:g}")
            if "samples" in row:
                sampled.append(row["name"])
                continue
            rows.append(Limit(row["name"], figure, low, high, str(row.get("unit", ""))))

    found = [limit.row for limit in rows]
    missing = [name for name in REQUIRED_ROWS if name not in found]
    if missing:
        raise KadriError(f"{config} and {include} hold no row {', '.join(missing)} without samples")
    doubled = sorted({name for name in found if found.count(name) > 1})
    if doubled:
        raise KadriError(f"{config} and {include} hold row {', '.join(doubled)} more than once")
    return Limits(config, include, rows, sampled)


def _check_corners(kit, path, entries):
    """The locked corners of the limits file must be the kit's, which the study runs."""
    try:
        listed = [(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                   entry.get("res"), entry.get("cap")) for entry in entries]
    except (KeyError, TypeError, ValueError) as error:
        raise KadriError(f"{path}: a [[corner]] entry is not readable ({error})") from error
    known = [(corner.name, corner.process, float(corner.vdd), float(corner.temp), corner.res, corner.cap)
             for corner in kit.corners]
    if listed != known:
        raise KadriError(f"{path}: its corners {[entry[0] for entry in listed]} are not the locked corners "
                         f"of kit {kit.name} {[entry[0] for entry in known]}, or differ from them")


# corners and netlist

def resolve_crossings(kit, asked, ibias):
    every = kit_crossings(kit, ibias)
    if asked is None:
        return every
    by_name = {corner.name: corner for corner in every}
    chosen = []
    for name in names(asked, "--crossings"):
        if name not in by_name:
            locked = " (the locked corners always run)" if any(corner.name == name for corner in kit.corners) else ""
            raise KadriError(f"unknown crossing '{name}' for kit {kit.name}{locked}; "
                             f"the crossings are {', '.join(by_name)}")
        chosen.append(by_name[name])
    return chosen


def read_netlist(kit, design, extracted=False, path=None):
    from kadri.blocks.opamp2s.netlist import render_netlist

    if extracted and path:
        raise KadriError("give --extracted or --netlist, not both")
    if path or extracted:
        path = Path(path) if path else EXTRACTED
        if not path.is_file():
            hint = f"; extract it with signoff extract signoff/{BLOCK}_{kit.short}.toml" if extracted else ""
            raise KadriError(f"netlist {path} is missing{hint}")
        text = path.read_bytes()
        same = EXTRACTED.is_file() and path.resolve() == EXTRACTED.resolve()
        netlist = Netlist("extracted" if extracted or same else "netlist", str(path), text)
    else:
        text = render_netlist(design, kit).encode()
        netlist = Netlist("schematic", f"schematic rendered from designs/{BLOCK}_{kit.short}.toml", text)
    if not re.search(rf"^\s*\.subckt\s+{BLOCK}\s", netlist.text.decode(errors="replace"), re.I | re.M):
        raise KadriError(f"{netlist.source} holds no .subckt {BLOCK}")
    if path:
        check_kit(netlist.text.decode(errors="replace"), kit, path)
    return netlist


def _git(*arguments):
    try:
        process = subprocess.run(["git", *arguments], capture_output=True, text=True, timeout=60)
    except FileNotFoundError as error:
        raise KadriError("git is not on PATH; the study names the commit of its design file") from error
    if process.returncode != 0:
        raise KadriError(f"git {' '.join(arguments)} failed: {process.stderr.strip()}")
    return process.stdout.strip()


def commit_of(path):
    """The last commit of a file, or of the work tree for None, marked when it has local changes."""
    target = ["--", str(path)] if path else []
    commit = _git("log", "-1", "--format=%H", *target)[:12] if path else _git("rev-parse", "HEAD")[:12]
    if not commit:
        return "not committed"
    changed = _git("status", "--porcelain", "--untracked-files=no", *target)
    return f"{commit} with local changes" if changed else commit


# runs

def study(kit, crossings=None, extracted=False, netlist=None, jobs=None, out=OUT, command="", progress=None):
    """Every binding bench at the locked corners and the crossings. A failed run ends the study."""
    from kadri.blocks.opamp2s.benches import FIGURES, render_bench
    from kadri.blocks.opamp2s.design import load_design
    from kadri.kits import get_kit

    # checks before anything is written
    jobs = free_cores() if jobs is None else whole_number(jobs, "--jobs", 1)
    if isinstance(kit, str):
        kit = get_kit(kit)
    design = load_design(kit)
    ibias = spice_number(design.ibias, "A", "bias reference ibias")
    chosen = resolve_crossings(kit, crossings, ibias)
    limits = read_limits(kit)
    source = read_netlist(kit, design, extracted, netlist)
    decks = {bench: render_bench(bench, vcm=design.vcm, cell=BLOCK, cl=design.cl, ibias=design.ibias)
             for bench in limits.benches}
    design_commit = commit_of(design_path(kit))
    head_commit = commit_of(None)

    # An earlier study of the same netlist kind is cleared, so none of its runs is read as this one's.
    folder = Path(out) / f"{BLOCK}_{kit.short}_{source.kind}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    copy = folder / f"{BLOCK}.spice"
    copy.write_bytes(source.text)

    corners = [(LOCKED, corner) for corner in kit.corners] + [(family(corner.name), corner) for corner in chosen]
    result = Study(kit, folder, command, source, limits, corners, limits.benches, design, design_commit,
                   head_commit)
    runs, keys = [], []
    for _, corner in corners:
        for bench in result.benches:
            name = f"{corner.name}/{bench}"
            runs.append(Run(name, folder / name, decks[bench], kit, corner, netlist=copy, expect=FIGURES[bench]))
            keys.append((corner.name, bench))
    start = time.monotonic()
    for key, outcome in zip(keys, run_many(runs, jobs, progress)):
        result.results[key] = outcome
    result.seconds = time.monotonic() - start

    failed = [outcome for outcome in result.results.values() if not outcome.ok]
    if failed:
        lines = [f"  {outcome.name} ({outcome.folder}): {outcome.error}" for outcome in failed]
        raise KadriError(f"{len(failed)} of {len(runs)} runs failed, so no table is written:\n" + "\n".join(lines))

    write_figures(result)
    (folder / "table.md").write_text(report(result))
    return result


# reports

def _value(value):
    return f"{value:.5g}"


def conditions(corner):
    text = f"{corner.process}, {corner.temp:g} C, {corner.vdd:g} V"
    if corner.res or corner.cap:
        text += f", R {corner.res or 'typical'}, C {corner.cap or 'typical'}"
    for name, value in corner.params:
        text += f", {name} {value:g}"
    return text


def _relative(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return path


def figure_table(study, marked):
    """Header and rows of the figure table, one row per corner; marked adds (miss)."""
    figures = study.figures
    header = ["corner", "family", "conditions", *figures, "runs"]
    limits = ["limit", "", "", *["; ".join(limit.text() for limit in study.limits.of(figure)) or "none"
                                 for figure in figures], ""]
    rows = [limits]
    for group, corner in study.corners:
        cells = []
        for figure in figures:
            value = study.value(corner.name, figure)
            missed = any(limit.missed(value) for limit in study.limits.of(figure))
            cells.append(_value(value) + (" (miss)" if marked and missed else ""))
        rows.append([corner.name, group, conditions(corner), *cells, str(_relative(study.folder / corner.name))])
    return header, rows


def miss_table(study):
    header = ["corner", "family", "row", "figure", "value", "limit"]
    rows = [[miss.corner, miss.family, miss.limit.row, miss.limit.figure, _value(miss.value), miss.limit.text()]
            for miss in study.misses()]
    return header, rows


def worst_table(study):
    header = ["row", "figure", "limit", "worst crossing", "value", "worst locked corner", "value"]
    rows = []
    for crossing, locked in zip(study.worst(False), study.worst(True)):
        limit = crossing.limit
        rows.append([limit.row, limit.figure, limit.text(), crossing.corner,
                     _value(crossing.value) + (" (miss)" if limit.missed(crossing.value) else ""),
                     locked.corner, _value(locked.value) + (" (miss)" if limit.missed(locked.value) else "")])
    return header, rows


def write_figures(study):
    with (study.folder / "figures.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["crossing", "family", "bench", "figure", "value", "run folder"])
        for group, corner in study.corners:
            for bench in study.benches:
                outcome = study.results[corner.name, bench]
                for name, value in outcome.figures.items():
                    writer.writerow([corner.name, group, bench, name, repr(value), _relative(outcome.folder)])


def report(study):
    design = study.design
    lines = [f"Generated by `{study.command}`.", "",
             f"# {BLOCK} on {study.kit.name} at the crossings ({study.netlist.kind})", ""]
    facts = [
        ["netlist", f"{study.netlist.source}, copied to {_relative(study.folder / (BLOCK + '.spice'))}, "
                    f"sha256 {study.netlist.sha}"],
        ["design file", f"designs/{BLOCK}_{study.kit.short}.toml at commit {study.design_commit}"],
        ["project", f"commit {study.head_commit}"],
        ["bench", f"common mode {design.vcm:g} V, load {design.cl}F, reference {design.ibias}A"],
        ["limits", f"{study.limits.config}, including {study.limits.include}"],
        ["runs", f"{len(study.results)} in {study.seconds:.0f} s"],
    ]
    lines += [markdown_table(["", ""], facts), ""]

    header, rows = figure_table(study, marked=True)
    lines += ["## Figures", "",
              "The figures of bench B in a row come from RUNS/B/run.log, RUNS being the row's last column. "
              "A figure marked (miss) is outside a row of the limits. "
              f"The benches run without mismatch, so dc.vos_mv is held to the systematic_offset row; "
              f"{', '.join(study.limits.sampled) or 'no row'} with mismatch samples is left to signoff.", "",
              markdown_table(header, rows), ""]

    header, rows = miss_table(study)
    lines += ["## Misses", ""]
    lines += [markdown_table(header, rows) if rows else "Every figure is inside its rows.", ""]

    header, rows = worst_table(study)
    lines += ["## Worst figure of every row", "", markdown_table(header, rows), ""]
    return "\n".join(lines)


# command line

def add_arguments(parser):
    parser.add_argument("block", help=f"block to study ({BLOCK})")
    parser.add_argument("--kit", required=True, help="process kit, such as sky130")
    parser.add_argument("--extracted", action="store_true", help=f"study the extracted netlist {EXTRACTED}")
    parser.add_argument("--netlist", help=f"study this netlist file, which must hold .subckt {BLOCK}")
    parser.add_argument("--crossings", help="comma-separated crossings (default all of the kit)")
    parser.add_argument("--jobs", help="ngspice processes at a time (default: the free cores)")
    parser.add_argument("--out", default=str(OUT), help=f"output folder (default {OUT})")


def command_line(args):
    words = ["kadri study crossings", args.block, "--kit", args.kit]
    if args.extracted:
        words.append("--extracted")
    for option in ("netlist", "crossings", "jobs"):
        if getattr(args, option) is not None:
            words += [f"--{option}", str(getattr(args, option))]
    if args.out != str(OUT):
        words += ["--out", args.out]
    return " ".join(words)


def main(args):
    try:
        return _main(args)
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 1


def _main(args):
    if args.block != BLOCK:
        raise KadriError(f"unknown block '{args.block}' (blocks: {BLOCK})")
    result = study(args.kit, args.crossings, args.extracted, args.netlist, args.jobs, args.out,
                   command_line(args), report_progress)

    header, rows = figure_table(result, marked=True)
    print(text_table(header, rows))
    print()
    header, rows = miss_table(result)
    if rows:
        print(f"{len(rows)} misses")
        print(text_table(header, rows))
    else:
        print("no misses")
    print()
    print("worst figure of every row")
    print(text_table(*worst_table(result)))
    print()
    print(f"{len(result.results)} runs in {result.seconds:.0f} s")
    print(f"wrote {result.folder / 'table.md'}")
    print(f"wrote {result.folder / 'figures.csv'}")
    return 0
