"""Batch ngspice runs, one process with one thread each, and the figures they print."""

import math
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from kadri.errors import KadriError
from kadri.kits.spice import ngspice_env

TIMEOUT = 1800

FIGURE = re.compile(r"^([A-Za-z_][^\s=]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# A vector missing from a print is only a warning to ngspice ("vector x is not
# available"), so it is matched here as well and fails the run. A singular
# matrix at the first iteration is not: ngspice goes on to gmin stepping, and
# only when that fails too ("gmin stepping failed") is the run lost.
COMPLAINTS = (
    re.compile(r"Error|error:"),
    re.compile(r"could not find|timestep too small|no such vector|failed|is not available", re.I),
)

# Under KLU the dynamic gmin stepping can fail where ngspice's true gmin stepping,
# or the source stepping it tries after that, still finds the operating point. Such
# a failure is passed over once a completed fallback follows it, and is an error
# otherwise. The ihp-sg13g2 cmrr bench at ss, -40 C and 1.08 V needs the source
# stepping, and reads within 0.001 dB of the same deck without KLU.
GMIN_FAILED = re.compile(r"^\s*Warning: (Dynamic|True) gmin stepping failed\s*$")
FALLBACK_DONE = re.compile(r"^\s*Note: (True gmin|Source) stepping completed\s*$")


@dataclass
class Run:
    name: str
    folder: Path
    deck: str
    kit: object
    corner: object
    mismatch: bool = False
    seed: int = None
    netlist: Path = None
    expect: tuple = ()
    timeout: float = TIMEOUT


@dataclass
class Result:
    name: str
    folder: Path
    ok: bool
    figures: dict = field(default_factory=dict)
    error: str = None
    seconds: float = 0.0


def parse_figures(text):
    """Figures printed as `name = number` at the start of a line.

    Lines with more after the value, such as a measure's `at=`, do not count.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise KadriError(f"figure {name} = {value} is not a finite number")
        number = float(value)
        if name in figures and figures[name] != number:
            raise KadriError(f"figure {name} is printed twice, as {figures[name]:g} and {number:g}")
        figures[name] = number
    return figures


def error_lines(text):
    """Lines of ngspice output that report an error.

    Figure lines and the echoed title are passed over, because a figure or a
    bench may well be named after an error or a failure.
    """
    found, waiting = [], []
    for line in text.splitlines():
        if GMIN_FAILED.match(line):
            waiting.append(line.strip())
        elif FALLBACK_DONE.match(line):
            waiting.clear()
        elif (not FIGURE.match(line) and not line.startswith("Circuit:")
              and any(pattern.search(line) for pattern in COMPLAINTS)):
            found += waiting + [line.strip()]
            waiting.clear()
    return found + waiting


def compose(run):
    """The deck as ngspice reads it: title, the kit's models, the netlist, the bench."""
    lines = run.deck.splitlines()
    title = lines[0].lstrip("*").strip() if lines else ""
    header = run.kit.spice.header(run.corner, mismatch=run.mismatch, seed=run.seed)
    parts = [f"* {run.name}: {title}" if title else f"* {run.name}", header.rstrip("\n")]
    if run.netlist is not None:
        parts.append(f".include {Path(run.netlist).resolve()}")
    body = lines[1:]
    # A corner's params come after the bench, so they win over its defaults
    # (ngspice keeps the last .param of a name), as under signoff.
    params = [corner_param(run.corner, name, value) for name, value in getattr(run.corner, "params", ())]
    if params:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
        at = ends[-1] if ends else len(body)
        body = body[:at] + params + body[at:]
    parts += body
    return "\n".join(parts) + "\n"


def corner_param(corner, name, value):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise KadriError(f"corner {corner.name}: parameter name {name!r} is not a SPICE name")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KadriError(f"corner {corner.name}: parameter {name} = {value!r} is not a finite number")
    return f".param {name} = {value:g}"


def run_one(run):
    folder = Path(run.folder)
    start = time.monotonic()

    def failed(error):
        return Result(run.name, folder, False, {}, error, time.monotonic() - start)

    # A log left from an earlier run must never be read as this run's output.
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    log.unlink(missing_ok=True)

    try:
        (folder / "run.sp").write_text(compose(run))
        run.kit.spice.prepare(folder)
        environment = ngspice_env(run.kit)
    except KadriError as error:
        return failed(str(error))

    try:
        process = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, env=environment,
                                 capture_output=True, text=True, timeout=run.timeout,
                                 stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return failed("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        return failed(f"ngspice did not finish within {run.timeout:g} s")
    (folder / "run.out").write_text(process.stdout + process.stderr)

    # judge the output
    output = log.read_text(errors="replace") if log.is_file() else ""
    complaints = error_lines(output + "\n" + process.stdout + "\n" + process.stderr)
    if complaints:
        return failed(complaints[0])
    if process.returncode != 0:
        return failed(f"ngspice exit status {process.returncode}")
    try:
        figures = parse_figures(output)
    except KadriError as error:
        return failed(str(error))
    if not figures:
        return failed("no figure was printed")
    missing = [name for name in run.expect if name not in figures]
    if missing:
        return failed(f"{', '.join(missing)} not printed")
    return Result(run.name, folder, True, figures, None, time.monotonic() - start)


def run_many(runs, jobs, progress=None):
    """Every run on a pool of jobs workers, results in the order of the runs.

    progress(result, done, total) is called as each run finishes.
    """
    runs = list(runs)
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise KadriError(f"jobs must be a whole number from 1 up, not {jobs!r}")
    results = [None] * len(runs)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, run): index for index, run in enumerate(runs)}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                result = future.result()
                results[futures[future]] = result
                if progress is not None:
                    progress(result, done, len(runs))
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results
