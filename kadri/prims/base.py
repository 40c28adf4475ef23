import os
import re
import tempfile
from pathlib import Path

from kadri.errors import KadriError
from kadri.kits import get_kit
from kadri.layout.magic import run_magic
from kadri.prims.array import UnitArray
from kadri.spice.render import render


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


class Drawn:
    """A cell drawn by Magic from its own script, with its schematic and placement report."""

    @property
    def counts(self):
        counts = {}
        for letter in self.unit_letters():
            counts[letter] = counts.get(letter, 0) + 1
        return dict(sorted(counts.items()))

    def report(self):
        lines = [f"{self.name}: {self.summary()}"]
        lines += [f"note: {note}" for note in self.notes]
        lines += self.arrangement()
        lines.append("")
        lines.append(f"device  units  {self.size_column:>8}  centroid_x_um  centroid_y_um")
        placement = self.placement()
        for letter, count in self.counts.items():
            points = placement[letter]
            cx = sum(x for x, _ in points) / len(points)
            cy = sum(y for _, y in points) / len(points)
            lines.append(f"{letter:<7} {count:>5}  {self.size(count):>8}  {cx:>13.4f}  {cy:>13.4f}")
        lines.append("")
        lines.append("unit centres (um):")
        for key, points in placement.items():
            lines.append(f"{key}: " + " ".join(f"({x:.3f},{y:.3f})" for x, y in points))
        return "\n".join(lines) + "\n"

    def gds(self, path):
        return run_magic(self.kit, self.tcl(), path, self.name)

    def write(self, folder):
        """Write NAME.tcl, NAME.spice, NAME.placement and NAME.gds, all or none."""
        folder = Path(folder)
        texts = {".tcl": self.tcl(), ".spice": self.netlist(), ".placement": self.report()}
        suffixes = (".tcl", ".spice", ".placement", ".gds")
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise KadriError(f"output folder {folder} cannot be made: {error.strerror}")
        blocked = [folder / f"{self.name}{suffix}" for suffix in suffixes
                   if (folder / f"{self.name}{suffix}").is_dir()]
        if blocked:
            raise KadriError(f"{blocked[0]} is a folder, so the cell cannot be written there")
        with tempfile.TemporaryDirectory(prefix=".kadri-", dir=folder) as staging:
            staging = Path(staging)
            for suffix, text in texts.items():
                (staging / f"{self.name}{suffix}").write_text(text)
            self.gds(staging / f"{self.name}.gds")
            written = []
            for suffix in suffixes:
                target = folder / f"{self.name}{suffix}"
                os.replace(staging / f"{self.name}{suffix}", target)
                written.append(target)
        return written


class Primitive(Drawn):
    """A matched group: its Magic script, its schematic and its placement report."""

    kind = "primitive"

    def __init__(self, kit, dev, length, rows, nets, ports, dummies, guard, name, notes):
        self.kit = get_kit(kit) if isinstance(kit, str) else kit
        self.kit.require_layout()
        self.device = self.kit.device(dev)
        self.length = float(length)
        self.nets = nets
        self.ports = ports
        self.notes = list(notes)
        self.name = name
        self.array = UnitArray(self.kit, self.device, self.length, rows, nets,
                               dummies=dummies, guard=guard, name=name)

    size_column = "width_um"

    def unit_letters(self):
        return [letter for row in self.array.rows for letter in row]

    def size(self, count):
        return number(count * self.kit.unit_width)

    def placement(self):
        return self.array.placement()

    def widths(self):
        return {letter: count * self.kit.unit_width for letter, count in self.counts.items()}

    def tcl(self):
        return self.array.tcl()

    def netlist(self):
        units = []
        spice = self.kit.spice
        for letter, count in self.counts.items():
            nets = self.nets[letter]
            for index in range(1, count + 1):
                units.append(spice.mos(f"{letter}_{index}", self.device.polarity, nets["d"], nets["g"], nets["s"],
                                       self.device.rail, self.kit.unit_width, self.length))
        return render("primitive.spice.j2", name=self.name, summary=self.summary(), ports=self.ports,
                      units=units)

    def summary(self):
        counts = ":".join(str(count) for count in self.counts.values())
        return (f"{self.kind}, {self.kit.name} {self.device.name}, {counts} units of "
                f"{number(self.kit.unit_width)}/{number(self.length)} um")

    def arrangement(self):
        return ["rows (bottom first): " + " | ".join("".join(row) for row in self.array.rows),
                f"dummies per row end: {self.array.dummies}"]


NAME_LIMIT = 64


def check_name(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise KadriError(f"cell name '{name}' must start with a letter and hold only ASCII letters, digits and _")
    if len(name) > NAME_LIMIT:
        raise KadriError(f"cell name '{name[:20]}...' has {len(name)} characters; at most {NAME_LIMIT} are allowed")
    return name
