"""Solver and resolution settings of the op-amp benches, tried in a signoff run folder."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from kadri.blocks.opamp2s.benches import BENCHES, FIGURES
from kadri.errors import KadriError
from kadri.spice.runner import error_lines, parse_figures

TIMEOUT = 1800

# how far a setting may move a figure against the deck as it stands
DB_STEP = 0.1
DEGREE_STEP = 0.1
RELATIVE_STEP = 0.01
# An offset sits near zero, where 1% is finer than ngspice's own convergence, so it is
# held to 1% of the systematic_offset row's 1 mV instead.
OFFSET_STEP = 0.01

AC_DECADE = re.compile(r"(?im)^(\s*ac\s+dec\s+)(\S+)(\s+\S+\s+)(\S+)")
NOISE_DECADE = re.compile(r"(?im)^(\s*noise\s+\S+\s+\S+\s+dec\s+)(\S+)")
TRAN = re.compile(r"(?im)^(\s*tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)")
OPTIONS = re.compile(r"(?im)^(\s*\.options?\b)(.*)$")
SPICE_NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:t|g|meg|k|m|u|n|p|f)?", re.I)
SETTINGS = ("klu", "points", "stop", "step")


# figures added to the benches after the settings changed, which the decks before do not print
ADDED = {"openloop": {"f3db_hz"}, "dc": {"vbias_v"}, "psrr": {"psrr_1k_db"}, "noise": {"vn_1k_nvhz"}}


def compared(bench):
    """The figures of a bench that both its deck before the settings and its deck now print."""
    return tuple(name for name in FIGURES[bench] if name not in ADDED.get(bench, ()))


def deck_before(bench, design, folder):
    """A bench as it was before the settings, from the kept templates in folder."""
    from jinja2 import Environment, FileSystemLoader, StrictUndefined

    from kadri.blocks.opamp2s.benches import _positive_value

    environment = Environment(loader=FileSystemLoader(folder), undefined=StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(f"{bench}.sp.j2").render(
        vcm=design.vcm, cell="opamp2s", cl=_positive_value("load cl", design.cl, "F"),
        ibias=_positive_value("bias reference ibias", design.ibias, "A"))


def tolerance(name):
    """(kind, step) of a figure, from the unit its name ends in."""
    if name.endswith("_db"):
        return "dB", DB_STEP
    if name.endswith("_deg"):
        return "deg", DEGREE_STEP
    if name.endswith("_mv"):
        return "mV", OFFSET_STEP
    return "relative", RELATIVE_STEP


def share_of_tolerance(name, reference, value):
    """How much of its tolerance a figure moved; 1 is the edge."""
    kind, step = tolerance(name)
    if kind != "relative":
        return abs(value - reference) / step
    if reference == 0:
        return 0.0 if value == 0 else float("inf")
    return abs(value / reference - 1) / step


def within(name, reference, value):
    # the slack covers rounding, as 60 - 59.9 is a little over 0.1 in binary
    return share_of_tolerance(name, reference, value) <= 1 + 1e-9


def moved_text(name, reference, value):
    kind, _ = tolerance(name)
    if kind == "relative":
        return f"{100 * (value / reference - 1):+.3f}%" if reference else f"{value - reference:+.4g}"
    return f"{value - reference:+.3f} {kind}"


# deck rewriting

def _number(text, what):
    if not isinstance(text, str) or not SPICE_NUMBER.fullmatch(text.strip()):
        raise KadriError(f"{what} must be a SPICE number such as 20, 1g or 0.5n, not {text!r}")
    return text.strip()


def apply(deck, *, klu=None, points=None, stop=None, step=None):
    """The deck with the solver, the points of its sweeps or its time step changed.

    points sets every `ac dec` and `noise ... dec` sweep, stop the last
    frequency of every `ac dec`, step both the print step and the maximum
    step of every `tran`. A setting that finds no line to change is an error.
    """
    text = deck
    if klu is not None:
        # the solver is taken off every options line and put on the last, the bench's own
        lines = list(OPTIONS.finditer(text))
        if not lines:
            raise KadriError("the deck has no .options line to select the solver on")
        pieces, start = [], 0
        for match in lines:
            words = [word for word in match[2].split() if word.lower() != "klu"]
            if klu and match is lines[-1]:
                words.insert(0, "klu")
            pieces += [text[start:match.start()], f"{match[1]} {' '.join(words)}".rstrip()]
            start = match.end()
        text = "".join(pieces) + text[start:]
    if points is not None:
        points = _number(points, "points")
        text, ac = AC_DECADE.subn(lambda m: f"{m[1]}{points}{m[3]}{m[4]}", text)
        text, noise = NOISE_DECADE.subn(lambda m: f"{m[1]}{points}", text)
        if not ac + noise:
            raise KadriError("the deck has no sweep by decades to set the points of")
    if stop is not None:
        stop = _number(stop, "stop")
        text, count = AC_DECADE.subn(lambda m: f"{m[1]}{m[2]}{m[3]}{stop}", text)
        if not count:
            raise KadriError("the deck has no ac sweep by decades to set the stop of")
    if step is not None:
        step = _number(step, "step")
        text, count = TRAN.subn(lambda m: f"{m[1]}{step}{m[3]}{step}", text)
        if not count:
            raise KadriError("the deck has no tran line to set the step of")
    return text


def parse_setting(text):
    """`points=20,stop=1g` as a dict; `base` is the deck as it stands."""
    if text.strip() == "base":
        return {}
    setting = {}
    for item in text.split(","):
        name, equals, value = item.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or name not in SETTINGS or not value:
            raise KadriError(f"a setting is base or NAME=VALUE with NAME one of {', '.join(SETTINGS)}, not {item!r}")
        if name in setting:
            raise KadriError(f"setting {name} is given twice in {text!r}")
        if name == "klu":
            if value not in ("0", "1"):
                raise KadriError(f"klu must be 0 or 1, not {value!r}")
            value = value == "1"
        setting[name] = value
    return setting


def splice(run_deck, bench_deck):
    """A signoff run deck with its bench part taken from another bench deck.

    signoff writes its header up to `.include cells.spice`, the bench without
    its title and comments, and its own parameters after `.endc`.
    """
    include = re.search(r"(?im)^\.include cells\.spice\s*\n", run_deck)
    end = re.search(r"(?im)^\.endc\s*\n", run_deck)
    if not include or not end or end.start() < include.end():
        raise KadriError("not a signoff run deck: no `.include cells.spice` before `.endc`")
    bench = bench_deck.split("\n", 1)[1] if "\n" in bench_deck else ""
    body = re.search(r"(?ims)^(.*?^\.endc\s*\n)", bench)
    if not body:
        raise KadriError("the bench deck has no .endc")
    return run_deck[:include.end()] + body[1] + run_deck[end.end():]


# runs

@dataclass
class Trial:
    label: str
    figures: dict = field(default_factory=dict)
    error: str = None
    wall: float = 0.0
    cpu: float = 0.0
    solver: str = ""
    stepping: str = ""

    @property
    def ok(self):
        return self.error is None


def spiceinit_of(run_folder):
    """The start-up file that signoff gave the run: beside it or in the sim folder's spice/."""
    folder = Path(run_folder).resolve()
    for place in [folder, *folder.parents][:5]:
        for candidate in (place / ".spiceinit", place / "spice" / ".spiceinit"):
            if candidate.is_file():
                return candidate
    raise KadriError(f"no .spiceinit beside {run_folder} or in a spice/ folder above it")


def solver_notes(log):
    """The linear solver and the stepping that the operating points took."""
    solvers = sorted(set(re.findall(r"Using (\S+)(?: [\d.]+)? as Direct Linear Solver", log)))
    steps = []
    for line in log.splitlines():
        match = re.match(r"\s*(?:Note|Warning): (.*(?:gmin|source) stepping.*?)\s*$", line, re.I)
        if match and not match[1].lower().startswith("starting"):
            steps.append(match[1].replace(" stepping", "").lower())
    counted = {}
    for step in steps:
        counted[step] = counted.get(step, 0) + 1
    return ", ".join(solvers), ", ".join(f"{step} x{count}" for step, count in counted.items())


def run_trial(label, run_folder, deck, folder, core=None, timeout=TIMEOUT):
    """Run one deck in a copy of a signoff run folder, on one core if asked."""
    source, folder = Path(run_folder), Path(folder)
    trial = Trial(label)
    if not (source / "run.sp").is_file():
        trial.error = f"{source} holds no run.sp"
        return trial
    try:
        spiceinit = spiceinit_of(source)
    except KadriError as error:
        trial.error = str(error)
        return trial
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder, ignore=shutil.ignore_patterns("run.log*", "run.sp", "*.raw"))
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)

    command = ["ngspice", "-b", "run.sp"]
    if core is not None:
        command = ["taskset", "-c", str(core), *command]
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    start = time.monotonic()
    try:
        with (folder / "run.log").open("w") as log:
            process = subprocess.Popen(command, cwd=folder, env=environment, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            try:
                _, status, usage = _wait(process, timeout)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                trial.error = f"ngspice did not finish within {timeout:g} s"
                return trial
    except FileNotFoundError as error:
        trial.error = f"{error.filename} is not on PATH"
        return trial
    trial.wall = time.monotonic() - start
    trial.cpu = usage.ru_utime + usage.ru_stime

    output = (folder / "run.log").read_text(errors="replace")
    trial.solver, trial.stepping = solver_notes(output)
    complaints = error_lines(output)
    code = os.waitstatus_to_exitcode(status)
    try:
        figures = parse_figures(output)
    except KadriError as error:
        complaints.append(str(error))
    if complaints:
        trial.error = complaints[0]
    elif code != 0:
        trial.error = f"ngspice exit status {code}"
    elif not figures:
        trial.error = "no figure was printed"
    else:
        trial.figures = figures
    return trial


def _wait(process, timeout):
    """os.wait4 on the process, so its own CPU time is read."""
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return pid, status, usage
        if time.monotonic() > deadline:
            raise subprocess.TimeoutExpired(process.args, timeout)
        time.sleep(0.05)


# the study

def study(bench, run_folder, settings, out, reference=None, decks=(), core=None, timeout=TIMEOUT):
    """The reference deck and each setting of it, then any other decks, run one after another.

    The reference is the bench part of the run deck unless another bench deck
    is given; each setting is applied to it. Returns the trials, the reference first.
    """
    run_deck = (Path(run_folder) / "run.sp").read_text() if (Path(run_folder) / "run.sp").is_file() else None
    if run_deck is None:
        raise KadriError(f"{run_folder} holds no run.sp")
    base = splice(run_deck, Path(reference).read_text()) if reference else run_deck
    jobs = [("base", base)]
    for setting in settings:
        label = ",".join(f"{name}={value}" for name, value in setting.items()) or "base"
        if label != "base":
            jobs.append((label, apply(base, **{name: (value if name == "klu" else str(value))
                                                 for name, value in setting.items()})))
    for path in decks:
        jobs.append((Path(path).name, splice(run_deck, Path(path).read_text())))
    out = Path(out)
    trials = []
    for index, (label, deck) in enumerate(jobs):
        trials.append(run_trial(label, run_folder, deck, out / f"{index:02d}", core, timeout))
    return trials


def table(bench, trials):
    """Markdown rows: each trial's figures and their move against the first trial."""
    names = FIGURES[bench]
    header = ["setting", *names, "moved", "solver", "stepping", "wall s", "CPU s"]
    rows = []
    reference = trials[0]
    for trial in trials:
        if not trial.ok:
            rows.append([trial.label, *(["-"] * len(names)), f"failed: {trial.error}", trial.solver,
                         trial.stepping, f"{trial.wall:.1f}", f"{trial.cpu:.1f}"])
            continue
        cells, worst = [], 0.0
        for name in names:
            value = trial.figures.get(name)
            if value is None:
                cells.append("missing")
                worst = float("inf")
                continue
            if trial is reference or not reference.ok or name not in reference.figures:
                cells.append(f"{value:.6g}")
                continue
            cells.append(f"{value:.6g} ({moved_text(name, reference.figures[name], value)})")
            worst = max(worst, share_of_tolerance(name, reference.figures[name], value))
        verdict = "reference" if trial is reference else ("within" if worst <= 1 + 1e-9 else "outside")
        rows.append([trial.label, *cells, verdict, trial.solver, trial.stepping, f"{trial.wall:.1f}",
                     f"{trial.cpu:.1f}"])
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadri.blocks.opamp2s.settings",
                                     description="Run a bench deck and settings of it in a signoff run folder.")
    parser.add_argument("run_folder", help="a run folder that signoff left (run.sp, cells.spice)")
    parser.add_argument("--bench", required=True, choices=BENCHES)
    parser.add_argument("--reference", help="bench deck to run in place of the run deck's own bench part")
    parser.add_argument("--try", dest="settings", action="append", default=[],
                        help="a setting of the reference, such as points=20,stop=1g or klu=1 (repeatable)")
    parser.add_argument("--deck", dest="decks", action="append", default=[],
                        help="another bench deck to run in the same header (repeatable)")
    parser.add_argument("--core", type=int, help="run ngspice on this core only")
    parser.add_argument("--out", required=True, help="folder for the runs")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help=f"seconds a run may take (default {TIMEOUT})")
    args = parser.parse_args(argv)
    try:
        settings = [parse_setting(text) for text in args.settings]
        trials = study(args.bench, args.run_folder, settings, args.out, args.reference, args.decks, args.core,
                       args.timeout)
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 1
    print(table(args.bench, trials))
    failed = [trial for trial in trials if not trial.ok]
    return 1 if failed or any(name not in trial.figures for trial in trials for name in FIGURES[args.bench]) else 0


if __name__ == "__main__":
    sys.exit(main())
