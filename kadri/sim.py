"""kadri sim: the op-amp's benches at every corner and over mismatch samples."""

import csv
import os
import re
import shutil
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from kadri.blocks.opamp2s.design import spice_number
from kadri.errors import KadriError
from kadri.kits.base import Corner
from kadri.spice.runner import Run, run_many

BLOCK = "opamp2s"
EXTRACTED = Path("build/extracted/opamp2s.spice")
SHORT_CORNERS = {"ss": "ss_hot", "ff": "ff_cold"}
DEFAULT_CORNERS = "tt,ss,ff,sf,fs"
DEFAULT_MC_BENCHES = ("dc",)

# Samples of one seed stay below 1000, so the ngspice seeds of two --seed
# values never overlap. ngspice keeps its seed in a signed 32-bit integer.
MAX_SAMPLES = 999
MAX_SEED = (2**31 - 1 - MAX_SAMPLES) // 1000


def sample_seed(seed, index):
    # ngspice seed of sample i: seed * 1000 + i
    return seed * 1000 + index


@dataclass
class Statistic:
    mean: float
    sigma: float
    count: int


@dataclass
class Simulation:
    kit: object
    folder: Path
    corners: list           # (name asked for, Corner)
    benches: tuple
    mc_benches: tuple
    mc: int
    seed: int
    extracted: bool
    source: Path = None     # the extracted netlist read
    corner_results: dict = field(default_factory=dict)     # (corner, bench) -> Result
    sample_results: dict = field(default_factory=dict)     # (corner, sample, bench) -> Result
    figures: dict = field(default_factory=dict)            # corner -> bench -> figure -> value
    statistics: dict = field(default_factory=dict)         # corner -> bench -> figure -> Statistic
    shown: dict = field(default_factory=dict)              # bench -> its figures in the tables
    reports: list = field(default_factory=list)

    @property
    def results(self):
        return [*self.corner_results.values(), *self.sample_results.values()]

    @property
    def failed(self):
        return [result for result in self.results if not result.ok]


def statistic(values):
    """Mean and sample sigma (n - 1); sigma is None below two values."""
    values = [float(value) for value in values]
    if not values:
        return Statistic(None, None, 0)
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return Statistic(statistics.fmean(values), sigma, len(values))


# arguments

def whole_number(text, option, low, high=None):
    if isinstance(text, bool):
        raise KadriError(f"{option} must be a whole number, not {text!r}")
    if isinstance(text, int):
        value = text
    elif isinstance(text, str) and re.fullmatch(r"\s*[-+]?\d+\s*", text):
        value = int(text)
    else:
        raise KadriError(f"{option} must be a whole number, not {text!r}")
    if value < low or (high is not None and value > high):
        bounds = f"from {low} to {high}" if high is not None else f"from {low} up"
        raise KadriError(f"{option} must be {bounds}, not {value}")
    return value


def names(text, option):
    """A comma-separated list, or a list already split."""
    items = [item.strip() for item in text.split(",")] if isinstance(text, str) else [str(item) for item in text]
    if not items or any(not item for item in items):
        raise KadriError(f"{option} must be a comma-separated list of names, not {text!r}")
    doubled = sorted({item for item in items if items.count(item) > 1})
    if doubled:
        raise KadriError(f"{option} names {', '.join(doubled)} more than once")
    return items


def resolve_corners(kit, asked, ibias=5e-6):
    """Pairs of (name asked for, Corner). ss and ff stand for the locked ss_hot and ff_cold.

    A crossing of kadri/study/corners.py is taken by its name too; ibias is the
    design's reference, which the reference crossings move.
    """
    from kadri.study.corners import crossings

    if isinstance(asked, str):
        asked = names(asked, "--corners")
    if not asked:
        raise KadriError("no corner is asked for")
    pairs = []
    crossing = None
    for name in asked:
        if isinstance(name, Corner):
            pairs.append((name.name, name))
            continue
        full = name if any(corner.name == name for corner in kit.corners) else SHORT_CORNERS.get(name, name)
        if any(corner.name == full for corner in kit.corners):
            pairs.append((name, kit.corner(full)))
            continue
        if crossing is None:
            crossing = {corner.name: corner for corner in crossings(kit, ibias)}
        if name not in crossing:
            known = ", ".join([*SHORT_CORNERS, *(corner.name for corner in kit.corners)])
            raise KadriError(f"unknown corner '{name}' for kit {kit.name} (corners: {known}; "
                             f"crossings: {', '.join(crossing)})")
        pairs.append((name, crossing[name]))
    doubled = sorted({corner.name for _, corner in pairs
                      if sum(other.name == corner.name for _, other in pairs) > 1})
    if doubled:
        raise KadriError(f"corner {', '.join(doubled)} is asked for more than once")
    return pairs


def corner_mapping(pairs):
    return ", ".join(name if name == corner.name else f"{name} -> {corner.name}" for name, corner in pairs)


def check_benches(asked, known, option):
    asked = names(asked, option)
    unknown = [name for name in asked if name not in known]
    if unknown:
        raise KadriError(f"unknown bench {', '.join(unknown)} in {option} (benches: {', '.join(known)})")
    return tuple(asked)


def free_cores():
    return len(os.sched_getaffinity(0))


# netlist

def check_kit(text, kit, source):
    """Both kits extract to the same path, so a netlist must name the kit's own transistor."""
    if not re.search(rf"\b{re.escape(kit.spice.nmos)}\b", text):
        raise KadriError(f"{source} holds no {kit.spice.nmos}, so it is not a netlist of kit {kit.name}; "
                         f"extract it with signoff extract signoff/{BLOCK}_{kit.short}.toml")


def netlist_text(kit, design, extracted, path=None):
    from kadri.blocks.opamp2s.netlist import render_netlist

    if extracted:
        path = Path(path or EXTRACTED)
        if not path.is_file():
            raise KadriError(f"extracted netlist {path} is missing; run the layout flow first")
        text = path.read_text()
        source = path
    else:
        text = render_netlist(design, kit)
        source = "the schematic netlist"
    if not re.search(rf"^\s*\.subckt\s+{BLOCK}\s", text, re.I | re.M):
        raise KadriError(f"{source} holds no .subckt {BLOCK}")
    if extracted:
        check_kit(text, kit, source)
    return text


# runs

def simulate(kit, corners, mc, seed, benches=None, mc_benches=None, jobs=None, out="build/sim",
             extracted=False, progress=None, netlist=None):
    """Corner runs of every bench and mismatch samples of mc_benches at every corner.

    Nothing is judged against the specification. Failed runs are in the
    result's failed list and give no figure. netlist names an extracted
    netlist other than the one signoff extract writes.
    """
    from kadri.blocks.opamp2s.benches import BENCHES, FIGURES, render_bench
    from kadri.blocks.opamp2s.design import load_design
    from kadri.kits import get_kit

    # checks before anything is written
    mc = whole_number(mc, "--mc", 0, MAX_SAMPLES)
    seed = whole_number(seed, "--seed", 1, MAX_SEED)
    jobs = free_cores() if jobs is None else whole_number(jobs, "--jobs", 1)
    if isinstance(kit, str):
        kit = get_kit(kit)
    resolve_corners(kit, corners)
    benches = check_benches(BENCHES if benches is None else benches, BENCHES, "--benches")
    mc_benches = check_benches(DEFAULT_MC_BENCHES if mc_benches is None else mc_benches, BENCHES, "--mc-benches")
    if not mc:
        mc_benches = ()
    design = load_design(kit)
    pairs = resolve_corners(kit, corners, spice_number(design.ibias, "A", "bias reference ibias"))
    decks = {bench: render_bench(bench, vcm=design.vcm, cell=BLOCK, cl=design.cl, ibias=design.ibias)
             for bench in dict.fromkeys([*benches, *mc_benches])}
    extracted = extracted or netlist is not None
    text = netlist_text(kit, design, extracted, netlist)

    # A rerun starts from an empty folder, so no sample of an earlier, larger run is left to mislead.
    folder = Path(out) / f"{BLOCK}_{kit.short}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / f"{BLOCK}.spice"
    netlist.write_text(text)
    simulation = Simulation(kit, folder, pairs, benches, mc_benches, mc, seed, extracted,
                            source=Path(netlist or EXTRACTED) if extracted else None)
    simulation.shown = {bench: tuple(FIGURES[bench]) for bench in decks}

    # corner runs, then samples
    runs, keys = [], []
    for _, corner in pairs:
        for bench in benches:
            name = f"{corner.name}/{bench}"
            runs.append(Run(name, folder / name, decks[bench], kit, corner, netlist=netlist,
                            expect=FIGURES[bench]))
            keys.append((corner.name, bench))
        for index in range(1, mc + 1):
            for bench in mc_benches:
                name = f"{corner.name}/sample_{index}/{bench}"
                runs.append(Run(name, folder / name, decks[bench], kit, corner, mismatch=True,
                                seed=sample_seed(seed, index), netlist=netlist, expect=FIGURES[bench]))
                keys.append((corner.name, index, bench))

    for key, result in zip(keys, run_many(runs, jobs, progress)):
        if len(key) == 2:
            simulation.corner_results[key] = result
        else:
            simulation.sample_results[key] = result

    # figures and sample statistics
    for _, corner in pairs:
        simulation.figures[corner.name] = {
            bench: dict(simulation.corner_results[corner.name, bench].figures) for bench in benches}
        if not mc:
            continue
        per_bench = {}
        for bench in mc_benches:
            samples = [simulation.sample_results[corner.name, index, bench] for index in range(1, mc + 1)]
            printed = _ordered(FIGURES[bench], [result.figures for result in samples if result.ok])
            per_bench[bench] = {figure: statistic([result.figures[figure] for result in samples
                                                   if result.ok and figure in result.figures])
                                for figure in printed}
        simulation.statistics[corner.name] = per_bench

    simulation.reports = write_reports(simulation)
    return simulation


def _ordered(expected, printed):
    """The expected figures first, then any others in the order they were printed."""
    order = list(expected)
    for figures in printed:
        order += [name for name in figures if name not in order]
    return order


# reports

def _number(value):
    return "-" if value is None else f"{value:.5g}"


def figure_rows(simulation):
    """One row per bench figure, one column per corner.

    Only the bench's own figures are shown. Helpers it prints on the way, such
    as a measure's crossing time, stay in figures.csv.
    """
    rows = []
    for bench in simulation.benches:
        for figure in simulation.shown[bench]:
            cells = []
            for _, corner in simulation.corners:
                result = simulation.corner_results[corner.name, bench]
                cells.append(_number(result.figures[figure]) if result.ok else "failed")
            rows.append([bench, figure, *cells])
    return rows


def statistic_rows(simulation):
    rows = []
    for _, corner in simulation.corners:
        for bench in simulation.mc_benches:
            for figure in simulation.shown[bench]:
                value = simulation.statistics[corner.name][bench][figure]
                rows.append([corner.name, bench, figure, _number(value.mean), _number(value.sigma),
                             f"{value.count} of {simulation.mc}"])
    return rows


def failure_rows(simulation):
    return [[result.name, str(result.folder), result.error] for result in simulation.failed]


FIGURE_HEADER = ["bench", "figure"]
STATISTIC_HEADER = ["corner", "bench", "figure", "mean", "sigma", "samples"]
FAILURE_HEADER = ["run", "folder", "first error"]


def text_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header, *rows]]
    return "\n".join(lines)


def markdown_table(header, rows):
    def escape(cell):
        return str(cell).replace("|", "\\|")

    lines = ["| " + " | ".join(escape(cell) for cell in header) + " |",
             "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(escape(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def write_reports(simulation):
    folder = simulation.folder
    corners = [corner.name for _, corner in simulation.corners]
    written = []

    path = folder / "figures.csv"
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "bench", "figure", "value", "status", "folder"])
        for (corner, bench), result in simulation.corner_results.items():
            if not result.ok:
                writer.writerow([corner, bench, "", "", "failed", result.folder])
            for figure, value in result.figures.items():
                writer.writerow([corner, bench, figure, repr(value), "ok", result.folder])
    written.append(path)

    path = folder / "samples.csv"
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "sample", "seed", "bench", "figure", "value", "status", "folder"])
        for (corner, index, bench), result in simulation.sample_results.items():
            seed = sample_seed(simulation.seed, index)
            if not result.ok:
                writer.writerow([corner, index, seed, bench, "", "", "failed", result.folder])
            for figure, value in result.figures.items():
                writer.writerow([corner, index, seed, bench, figure, repr(value), "ok", result.folder])
    written.append(path)

    path = folder / "statistics.csv"
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "bench", "figure", "mean", "sigma", "samples", "runs"])
        for corner, benches in simulation.statistics.items():
            for bench, figures in benches.items():
                for figure, value in figures.items():
                    writer.writerow([corner, bench, figure, "" if value.mean is None else repr(value.mean),
                                     "" if value.sigma is None else repr(value.sigma), value.count,
                                     simulation.mc])
    written.append(path)

    path = folder / "summary.md"
    path.write_text(summary(simulation, corners))
    written.append(path)
    return written


def summary(simulation, corners):
    netlist = f"extracted netlist ({simulation.source})" if simulation.extracted else "schematic netlist"
    lines = [f"# {BLOCK} on {simulation.kit.name}", "",
             f"Simulated from the {netlist} at the corners {corner_mapping(simulation.corners)}.", ""]
    lines += ["## Figures per corner", "",
              markdown_table(FIGURE_HEADER + corners, figure_rows(simulation)), ""]
    if simulation.mc:
        lines += ["## Mismatch samples", "",
                  f"Every corner ran {simulation.mc} samples of {', '.join(simulation.mc_benches)}. "
                  f"Sample i draws its mismatch with the ngspice seed {simulation.seed} * 1000 + i, "
                  "and sigma is the sample deviation (n - 1).", "",
                  markdown_table(STATISTIC_HEADER, statistic_rows(simulation)), ""]
    if simulation.failed:
        lines += ["## Failed runs", "",
                  markdown_table(FAILURE_HEADER, failure_rows(simulation)), ""]
    return "\n".join(lines)


# command line

def add_arguments(parser):
    parser.add_argument("block", help=f"block to simulate ({BLOCK})")
    parser.add_argument("--kit", required=True, help="process kit, such as sky130")
    parser.add_argument("--corners", default=DEFAULT_CORNERS,
                        help=f"comma-separated corners or crossings; ss and ff are ss_hot and ff_cold (default {DEFAULT_CORNERS})")
    parser.add_argument("--mc", default="0", help=f"mismatch samples per corner, 0 to {MAX_SAMPLES} (default 0)")
    parser.add_argument("--seed", default="1", help=f"seed of the samples, 1 to {MAX_SEED} (default 1)")
    parser.add_argument("--benches", help="comma-separated benches run at every corner (default all)")
    parser.add_argument("--mc-benches", default=",".join(DEFAULT_MC_BENCHES),
                        help="comma-separated benches run for every sample (default dc)")
    parser.add_argument("--extracted", action="store_true",
                        help=f"simulate the extracted netlist {EXTRACTED} instead of the schematic")
    parser.add_argument("--netlist", metavar="FILE",
                        help="simulate this extracted netlist instead (a copy kept aside, since both kits "
                             f"extract to {EXTRACTED})")
    parser.add_argument("--jobs", help="ngspice processes at a time (default: the free cores)")
    parser.add_argument("--out", default="build/sim", help="output folder (default build/sim)")


def report_progress(result, done, total):
    state = "ok" if result.ok else f"FAILED: {result.error}"
    print(f"[{done}/{total}] {result.name} {state} ({result.seconds:.1f} s)", file=sys.stderr, flush=True)


def main(args):
    try:
        return _main(args)
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 1


def _main(args):
    from kadri.kits import get_kit

    if args.block != BLOCK:
        raise KadriError(f"unknown block '{args.block}' (blocks: {BLOCK})")
    mc = whole_number(args.mc, "--mc", 0, MAX_SAMPLES)
    seed = whole_number(args.seed, "--seed", 1, MAX_SEED)
    jobs = free_cores() if args.jobs is None else whole_number(args.jobs, "--jobs", 1)
    kit = get_kit(args.kit)
    pairs = resolve_corners(kit, args.corners)

    which = args.netlist or ("extracted" if args.extracted else "schematic")
    print(f"kit {kit.name}, {which} netlist, {jobs} jobs")
    print(f"corners: {corner_mapping(pairs)}")
    if mc:
        print(f"samples: {mc} per corner, sample i with the ngspice seed {seed} * 1000 + i")
    simulation = simulate(kit, args.corners, mc, seed, args.benches, args.mc_benches, jobs,
                          args.out, extracted=args.extracted, progress=report_progress, netlist=args.netlist)
    corners = [corner.name for _, corner in pairs]

    print()
    print(text_table(FIGURE_HEADER + corners, figure_rows(simulation)))
    if mc:
        print()
        print(f"mismatch samples of {', '.join(simulation.mc_benches)} (sigma with n - 1)")
        print(text_table(STATISTIC_HEADER, statistic_rows(simulation)))
    failed = simulation.failed
    if failed:
        print()
        print(f"{len(failed)} of {len(simulation.results)} runs failed")
        print(text_table(FAILURE_HEADER, failure_rows(simulation)))
    print()
    for path in simulation.reports:
        print(f"wrote {path}")
    return 1 if failed else 0
