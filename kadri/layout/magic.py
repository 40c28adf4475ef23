import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from kadri.errors import KadriError
from kadri.kits import magicrc, pdk_root


def um(value):
    return f"{value:.3f}um"


class MagicScript:
    """Builds the Tcl that Magic runs to draw one top cell."""

    def __init__(self, top):
        self.top = top
        self.body = []

    def unit(self, generator, **parameters):
        settings = " ".join(f"{key} {value}" for key, value in parameters.items())
        self.body += [
            "# unit device from the kit generator",
            "box values 0 0 0 0",
            f"magic::gencell {generator} kadri_proto {settings}".rstrip(),
            f"set unit [lindex [cellname list children {self.top}] 0]",
            "select cell kadri_proto",
            "delete",
            "",
            "# units",
        ]

    def generated(self, variable, generator, **parameters):
        """A kit-generated cell kept in a Tcl variable for instance()."""
        settings = " ".join(f"{key} {value}" for key, value in parameters.items())
        self.body += [
            "box values 0 0 0 0",
            f"magic::gencell {generator} kadri_proto {settings}".rstrip(),
            f"set {variable} [lindex [cellname list children {self.top}] 0]",
            "select cell kadri_proto",
            "delete",
        ]

    def instance(self, cell, name, x, y):
        """Place a cell with its own origin at (x, y), unrotated."""
        self.body.append(f"getcell {cell} child 0 0 parent {um(x)} {um(y)}; identify {name}")

    def place(self, name, x, y, orientation):
        self.body.append(f"box values {um(x)} {um(y)} {um(x)} {um(y)}; getcell $unit {orientation}; identify {name}")

    def paint(self, layer, rect):
        self.body.append(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}; paint {layer}")

    def label(self, text, x, y, layer):
        self.body.append(f"box values {um(x)} {um(y)} {um(x)} {um(y)}; label {text} c {layer}")

    def cell_lines(self):
        return [f"load {self.top}", "snap internal", *self.body, ""]

    def text(self, gds="$gds_out", subcells=()):
        """The whole script; subcells are drawn first, each from its own MagicScript."""
        drawn = [line for sub in subcells for line in sub.cell_lines()]
        lines = [
            f"# {self.top}: drawn by kadri",
            f"if {{![info exists gds_out]}} {{ set gds_out {self.top}.gds }}",
            "if {[catch {",
            *drawn,
            *self.cell_lines(),
            "select top cell",
            f"gds write {gds}",
            "} message]} {",
            '    puts stderr "kadri: magic failed: $message"',
            "    exit 3",
            "}",
            "quit -noprompt",
            "",
        ]
        return "\n".join(lines)


# Magic reports these and carries on, so they are caught from its output.
COMPLAINTS = [
    re.compile(r"Unrecognized layer"),
    re.compile(r"Moving label"),
    re.compile(r"\berror\b", re.IGNORECASE),
]
UNREAD_CELL = re.compile(r"^Cell (\S+) couldn't be read")
# The pnpMPA generator labels E, B and C before it paints the layers under them,
# and Magic moves each label to the layer it ends on. That is expected in the
# generator's own cell only.
# The same holds for the ihp-sg13g2 MIM (C1 moves onto its contact) and
# rppd (B, R1 and R2 onto their contacts).
GENERATOR_MOVES = re.compile(r'^Moving label "(?:[EBC]|C1|R1|R2)" from \S+ to \S+ in cell '
                             r'((?:pnpMPA|cap_cmim|rppd)_\w+)\.$')


def complaints(log, top, new_cells=()):
    """Lines of Magic's log that mean the drawing went wrong; loading a cell
    that the script itself creates is expected."""
    found = []
    for line in log.splitlines():
        unread = UNREAD_CELL.match(line.strip())
        if unread and unread.group(1) != top and unread.group(1) not in new_cells:
            found.append(line.strip())
        elif _generator_move(line, top, new_cells):
            continue
        elif any(pattern.search(line) for pattern in COMPLAINTS):
            found.append(line.strip())
    return found


def _generator_move(line, top, new_cells):
    moved = GENERATOR_MOVES.match(line.strip())
    return bool(moved) and moved.group(1) != top and moved.group(1) not in new_cells


def magic_command(kit, script_path):
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), str(script_path)]


def run_magic(kit, tcl_text, gds_path, top, timeout=600, new_cells=(), finish=None):
    """Run a drawing script and move its GDS into place only when Magic succeeded.
    finish, when given, edits the written GDS before it is moved into place."""
    if shutil.which("magic") is None:
        raise KadriError("magic is not on PATH")
    pdk_root()
    gds_path = Path(gds_path)
    with tempfile.TemporaryDirectory(prefix="kadri-magic-") as work:
        work = Path(work)
        script = work / "draw.tcl"
        out = work / "out.gds"
        script.write_text(f"set gds_out {{{out}}}\n" + tcl_text)
        try:
            result = subprocess.run(magic_command(kit, script), cwd=work, capture_output=True,
                                    text=True, timeout=timeout, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise KadriError(f"magic did not finish within {timeout} s")
        log = result.stdout + result.stderr
        if result.returncode != 0 or not out.is_file() or out.stat().st_size == 0:
            tail = "\n".join(log.strip().splitlines()[-15:])
            raise KadriError(f"magic failed (exit {result.returncode}):\n{tail}")
        found = complaints(log, top, new_cells)
        if found:
            raise KadriError("magic failed: it reported\n" + "\n".join(found[:10]))
        if finish is not None:
            finish(out)
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        staged = gds_path.with_name(f".{gds_path.name}.part")
        shutil.copyfile(out, staged)
        os.replace(staged, gds_path)
    return log
