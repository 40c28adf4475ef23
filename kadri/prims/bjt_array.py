"""Bipolar array: kit bipolar units on a square grid, common-centroid, ringed by dummies."""

from kadri.errors import KadriError
from kadri.kits import get_kit
from kadri.layout.geometry import Rect, bound, centred, snap
from kadri.layout.magic import MagicScript
from kadri.prims.array import paint_ring
from kadri.prims.base import Drawn, check_name
from kadri.prims.pattern import letters, parse_ratio, square_centroid
from kadri.spice.render import render

MAX_DEVICES = 4
TRACK_WIDTH = 0.40
EMITTER_TRACKS = (2.35, 3.05, 3.75, 4.45)   # met3 track centres above the unit origin
BASE_TRACK = 1.125
VIA1_X = 2.30                               # emitter and base via1, then via2 further right
VIA2_X = 4.40
STRAP_HALF = 0.20
DUMMY_TIE = (3.10, 3.60)                    # li strip from the emitter pad to the collector ring
SPINE_STEP = 0.70
SPINE_WIDTH = 0.30
# The units' p+ implant reaches their cell box, so the ring keeps psdm.1 (0.38 um)
# from it with its own implant.
RING_CLEAR = 0.75


class BjtArray(Drawn):
    kind = "bjt-array"

    def __init__(self, kit, device, grid, dummies, name, notes):
        self.kit = kit
        self.device = device
        self.core = grid
        self.dummies = dummies
        self.name = name
        self.notes = list(notes)
        self.order = sorted({letter for row in grid for letter in row if letter})
        self.ports = [f"E{letter}" for letter in self.order] + ["B", device.rail]
        side = len(grid) + 2 * dummies
        self.grid = [[None] * side for _ in range(side)]
        for row, letters_in_row in enumerate(grid):
            for column, letter in enumerate(letters_in_row):
                self.grid[row + dummies][column + dummies] = letter
        self.shapes = []        # (magic layer attribute, Rect, net)
        self.labels = []        # (net, x, y, layer attribute)
        self._draw()

    size_column = "area_um2"

    def unit_letters(self):
        return [letter for row in self.core for letter in row if letter]

    def size(self, count):
        return f"{count * self.device.emitter_area:g}"

    def _origin(self, row, column):
        pitch = self.device.pitch
        return column * pitch, row * pitch

    def _draw(self):
        device, rules = self.device, self.kit.rules
        side = len(self.grid)
        slots = {letter: index for index, letter in enumerate(self.order)}
        pieces = {}             # net -> list of (y centre, x0, x1)
        x_right = (side - 1) * device.pitch + device.box

        for row in range(side):
            present = sorted({letter for letter in self.grid[row] if letter}, key=slots.get)
            _, y_row = self._origin(row, 0)
            for column in range(side):
                x, y = self._origin(row, column)
                letter = self.grid[row][column]
                if letter is None:
                    # dummy: emitter, base and collector tied together in li
                    self.shapes.append(("li", Rect(x + DUMMY_TIE[0], y + device.collector_ring[1],
                                                   x + DUMMY_TIE[1], y + device.emitter_metal[1] + 0.2),
                                        device.rail))
                    continue
                net = f"E{letter}"
                track_y = y + EMITTER_TRACKS[slots[letter]]
                self._stack(x, track_y, net)
                # base: met1 over the bottom side of the base ring, then up to its track
                band = device.base_band
                self.shapes.append(("met1", Rect(x + band[0] + 0.36, y + band[1], x + band[2] - 0.36, y + band[3]),
                                    "B"))
                self.shapes.append(("mcon", Rect(x + band[0] + 0.45, y + BASE_TRACK - 0.15,
                                                 x + band[2] - 0.45, y + BASE_TRACK + 0.15), "B"))
                self._stack(x, y + BASE_TRACK, "B")
            if present:
                for letter in present:
                    pieces.setdefault(f"E{letter}", []).append(y_row + EMITTER_TRACKS[slots[letter]])
                pieces.setdefault("B", []).append(y_row + BASE_TRACK)

        # spines on the left join the pieces of one net
        spine_nets = [net for net in sorted(pieces) if len(pieces[net]) > 1]
        spine_x = {}
        x = -RING_CLEAR - SPINE_WIDTH / 2
        for net in spine_nets:
            spine_x[net] = x
            x -= SPINE_STEP
        x_left = snap(min(spine_x.values(), default=-RING_CLEAR) - 0.3)
        for net, ys in sorted(pieces.items()):
            for track_y in ys:
                self.shapes.append(("met3", Rect(x_left, track_y - TRACK_WIDTH / 2, x_right,
                                                 track_y + TRACK_WIDTH / 2), net))
            if net in spine_x:
                sx = spine_x[net]
                self.shapes.append(("met2", Rect(sx - SPINE_WIDTH / 2, min(ys) - 0.25, sx + SPINE_WIDTH / 2,
                                                 max(ys) + 0.25), net))
                for track_y in ys:
                    self.shapes.append(("via2", centred(sx, track_y, rules.via2_size, rules.via2_size), net))
                # the middle of the spine, or just clear of the via2 of a piece that sits there
                label_y = (min(ys) + max(ys)) / 2
                if any(abs(track_y - label_y) < rules.via2_size for track_y in ys):
                    label_y += rules.via2_size + 0.1
                self.labels.append((net, snap(sx), snap(label_y), "met2"))
            else:
                self.labels.append((net, snap(x_left + 0.15), snap(ys[0]), "met3"))

        # guard ring of substrate taps, tied to the collector rings in li
        core = bound([rect for _, rect, _ in self.shapes] + [Rect(0, 0, x_right, x_right)])
        self.inner = core.grown(RING_CLEAR).snapped()
        self.ring = self.inner.grown(rules.ring_width).snapped()
        width = device.collector_width
        low = device.collector_ring[0]
        for index in range(side):
            middle = index * device.pitch + device.box / 2
            half = 0.25
            self.shapes.append(("li", Rect(self.inner.x0 - 0.05, middle - half, low + width, middle + half),
                                device.rail))
            self.shapes.append(("li", Rect(x_right - low - width, middle - half, self.inner.x1 + 0.05,
                                           middle + half), device.rail))
            self.shapes.append(("li", Rect(middle - half, self.inner.y0 - 0.05, middle + half, low + width),
                                device.rail))
            self.shapes.append(("li", Rect(middle - half, x_right - low - width, middle + half,
                                           self.inner.y1 + 0.05), device.rail))
        self.labels.append((device.rail, snap(self.inner.x0 - 0.05), snap(self.ring.cy), "met1"))

    def _stack(self, x, y, net):
        """via1 onto the unit's met1, a met2 strap, and via2 up to the met3 track at height y."""
        rules = self.kit.rules
        self.shapes.append(("via1", centred(x + VIA1_X, y, rules.via1_size, rules.via1_size), net))
        self.shapes.append(("met2", Rect(x + VIA1_X - 0.2, y - STRAP_HALF, x + VIA2_X + 0.2, y + STRAP_HALF), net))
        self.shapes.append(("via2", centred(x + VIA2_X, y, rules.via2_size, rules.via2_size), net))

    # outputs

    def placement(self):
        table = {}
        for row, letters_in_row in enumerate(self.grid):
            for column, letter in enumerate(letters_in_row):
                x, y = self._origin(row, column)
                centre = (round(x + self.device.box / 2, 4), round(y + self.device.box / 2, 4))
                table.setdefault(letter or "dummy", []).append(centre)
        return table

    def tcl(self):
        layers = self.kit.layers
        script = MagicScript(self.name)
        script.unit(self.device.generator)
        for row, letters_in_row in enumerate(self.grid):
            for column, letter in enumerate(letters_in_row):
                x, y = self._origin(row, column)
                name = f"X{letter}_{row}_{column}" if letter else f"XDUMMY_{row}_{column}"
                script.place(name, snap(x), snap(y), "0")
        names = {"li": layers.li, "mcon": layers.mcon, "met1": layers.met1, "met2": layers.met2,
                 "met3": layers.met3, "via1": layers.via1, "via2": layers.via2}
        for layer, rect, _ in self.shapes:
            script.paint(names[layer], rect.snapped())
        paint_ring(script, self.kit, self.inner, self.ring, in_well=False)
        for net, x, y, layer in self.labels:
            script.label(net, x, y, names[layer])
        return script.text()

    def netlist(self):
        units = []
        for letter, count in self.counts.items():
            for index in range(1, count + 1):
                units.append({"name": f"X{letter}_{index}", "emitter": f"E{letter}"})
        return render("bjt_array.spice.j2", name=self.name, summary=self.summary(), ports=self.ports,
                      units=units, collector=self.device.rail, base="B", model=self.device.model)

    def summary(self):
        counts = ":".join(str(count) for count in self.counts.values())
        side = len(self.core)
        return f"bjt-array, {self.kit.name} {self.device.name}, {counts} units on a {side} x {side} core"

    def arrangement(self):
        lines = ["grid (top row first, . for a dummy):"]
        lines += ["  " + "".join(letter or "." for letter in row) for row in reversed(self.grid)]
        lines.append(f"dummy rings: {self.dummies}")
        return lines


def bjt_array(kit, dev, ratio="1:8", dummies=1, name=None):
    """A square common-centroid array; device A's emitter is EA, and so on."""
    kit = get_kit(kit) if isinstance(kit, str) else kit
    kit.require_layout()
    device = kit.bipolar(dev)
    steps = parse_ratio(ratio)
    if len(steps) > MAX_DEVICES:
        raise KadriError(f"ratio '{ratio}' has {len(steps)} devices; the array wires at most {MAX_DEVICES}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise KadriError(f"a bipolar array needs at least one ring of dummy units, not {dummies!r}")
    counts = dict(zip(letters(len(steps)), steps))
    grid, factor = square_centroid(counts)
    notes = []
    if factor != 1:
        doubled = ":".join(str(step * factor) for step in steps)
        notes.append(f"ratio {ratio} has more than one device with an odd number of units, so every count "
                     f"was doubled to {doubled} for a point-symmetric placement")
    side = len(grid)
    spare = sum(1 for row in grid for letter in row if letter is None)
    if spare:
        places = "place" if spare == 1 else "places"
        notes.append(f"the {side} x {side} core has {spare} spare {places}, drawn as dummies")
    tag = "_".join(str(step * factor) for step in steps)
    name = check_name(name or f"bjt_{device.name}_{tag}".replace(".", "p"))
    return BjtArray(kit, device, grid, dummies, name, notes)
