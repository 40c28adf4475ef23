"""Bipolar array: kit bipolar units on a square grid, common-centroid, ringed by dummies."""

from kadri.errors import KadriError
from kadri.kits import get_kit
from kadri.layout.geometry import Rect, bound, centred, snap
from kadri.layout.magic import MagicScript
from kadri.prims.array import paint_ring
from kadri.prims.base import Drawn, check_name, number
from kadri.prims.pattern import letters, parse_ratio, square_centroid
from kadri.spice.render import render

TRACK_WIDTH = 0.40
VIA_INSET = 0.475       # emitter and base via1, and via2, this far inside the ends of the emitter pad
STRAP_HALF = 0.20
TIE_HALF = 0.25         # dummy tie strip, either side of the emitter pad centre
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
        pitch_x, pitch_y = self.device.pitch
        return column * pitch_x, row * pitch_y

    def _draw(self):
        device, rules = self.device, self.kit.rules
        side = len(self.grid)
        slots = {letter: index for index, letter in enumerate(self.order)}
        pieces = {}             # net -> list of (y centre, x0, x1)
        x_right, y_top = self._origin(side - 1, side - 1)
        x_right += device.box[0]
        y_top += device.box[1]
        pad = device.emitter_metal
        base_track = (device.base_band[1] + device.base_band[3]) / 2
        tie_x = (pad[0] + pad[2]) / 2

        for row in range(side):
            present = sorted({letter for letter in self.grid[row] if letter}, key=slots.get)
            _, y_row = self._origin(row, 0)
            for column in range(side):
                x, y = self._origin(row, column)
                letter = self.grid[row][column]
                if letter is None and not device.dummies_on_base:
                    # dummy: emitter, base and collector tied together
                    self.shapes.append(("tie", Rect(x + tie_x - TIE_HALF, y + device.collector_ring[1],
                                                    x + tie_x + TIE_HALF, y + pad[1] + 0.2),
                                        device.rail))
                    continue
                if letter is None:
                    # dummy: emitter tied to the base ring, and the base wired like that of an active unit
                    self.shapes.append(("met1", Rect(x + tie_x - TIE_HALF, y + device.base_ring[1],
                                                     x + tie_x + TIE_HALF, y + pad[1] + 0.2), "B"))
                else:
                    net = f"E{letter}"
                    track = device.emitter_tracks[slots[letter]]
                    # a track off the emitter pad is reached from a via1 at the pad centre
                    if pad[1] + rules.via1_pad / 2 <= track <= pad[3] - rules.via1_pad / 2:
                        via_y = track
                    else:
                        via_y = (pad[1] + pad[3]) / 2
                    self._stack(x, y + via_y, y + track, net)
                # base: met1 over the bottom side of the base ring, then across to its track
                band = device.base_band
                self.shapes.append(("met1", Rect(x + band[0] + 0.36, y + band[1], x + band[2] - 0.36, y + band[3]),
                                    "B"))
                if self.kit.layers.mcon:
                    self.shapes.append(("mcon", Rect(x + band[0] + 0.45, y + base_track - 0.15,
                                                     x + band[2] - 0.45, y + base_track + 0.15), "B"))
                self._stack(x, y + base_track, y + base_track, "B")
            for letter in present:
                pieces.setdefault(f"E{letter}", []).append(y_row + device.emitter_tracks[slots[letter]])
            if present or device.dummies_on_base:
                pieces.setdefault("B", []).append(y_row + base_track)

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

        # guard ring of substrate taps, tied to the collector rings on every side
        core = bound([rect for _, rect, _ in self.shapes] + [Rect(0, 0, x_right, y_top)])
        self.inner = core.grown(RING_CLEAR).snapped()
        self.ring = self.inner.grown(rules.ring_width).snapped()
        width = device.collector_width
        ring = device.collector_ring
        half = 0.25
        for index in range(side):
            x_middle, y_middle = self._origin(index, index)
            x_middle += device.box[0] / 2
            y_middle += device.box[1] / 2
            self.shapes.append(("tie", Rect(self.inner.x0 - 0.05, y_middle - half, ring[0] + width,
                                            y_middle + half), device.rail))
            self.shapes.append(("tie", Rect(x_right - device.box[0] + ring[2] - width, y_middle - half,
                                            self.inner.x1 + 0.05, y_middle + half), device.rail))
            self.shapes.append(("tie", Rect(x_middle - half, self.inner.y0 - 0.05, x_middle + half,
                                            ring[1] + width), device.rail))
            self.shapes.append(("tie", Rect(x_middle - half, y_top - device.box[1] + ring[3] - width,
                                            x_middle + half, self.inner.y1 + 0.05), device.rail))
        self.labels.append((device.rail, snap(self.inner.x0 - 0.05), snap(self.ring.cy), "met1"))

    def _stack(self, x, via_y, track_y, net):
        """via1 onto the unit's met1 at via_y, a met2 strap, and via2 up to the met3 track at track_y.

        The strap runs right from the via1 and, for a track off its height, on up or down to it.
        """
        rules, pad = self.kit.rules, self.device.emitter_metal
        via1_x = x + pad[0] + VIA_INSET
        via2_x = x + pad[2] - VIA_INSET
        self.shapes.append(("via1", centred(via1_x, via_y, rules.via1_size, rules.via1_size), net))
        self.shapes.append(("met2", Rect(via1_x - STRAP_HALF, via_y - STRAP_HALF, via2_x + STRAP_HALF,
                                         via_y + STRAP_HALF), net))
        if track_y != via_y:
            self.shapes.append(("met2", Rect(via2_x - STRAP_HALF, min(via_y, track_y) - STRAP_HALF,
                                             via2_x + STRAP_HALF, max(via_y, track_y) + STRAP_HALF), net))
        self.shapes.append(("via2", centred(via2_x, track_y, rules.via2_size, rules.via2_size), net))

    # outputs

    def placement(self):
        table = {}
        for row, letters_in_row in enumerate(self.grid):
            for column, letter in enumerate(letters_in_row):
                x, y = self._origin(row, column)
                centre = (round(x + self.device.box[0] / 2, 4), round(y + self.device.box[1] / 2, 4))
                table.setdefault(letter or "dummy", []).append(centre)
        return table

    def tcl(self):
        layers = self.kit.layers
        script = MagicScript(self.name)
        script.unit(self.device.generator, **self.device.options)
        anchor_x, anchor_y = self.device.anchor
        for row, letters_in_row in enumerate(self.grid):
            for column, letter in enumerate(letters_in_row):
                x, y = self._origin(row, column)
                name = f"X{letter}_{row}_{column}" if letter else f"XDUMMY_{row}_{column}"
                script.place(name, snap(x + anchor_x), snap(y + anchor_y), "0")
        # without local interconnect the dummies and collectors are tied in the first metal
        names = {"tie": layers.li or layers.met1, "mcon": layers.mcon, "met1": layers.met1, "met2": layers.met2,
                 "met3": layers.met3, "via1": layers.via1, "via2": layers.via2}
        for layer, rect, _ in self.shapes:
            script.paint(names[layer], rect.snapped())
        paint_ring(script, self.kit, self.inner, self.ring, in_well=False)
        for net, x, y, layer in self.labels:
            script.label(net, x, y, names[layer])
        return script.text()

    def netlist(self):
        device = self.device
        units = []
        for letter, count in self.counts.items():
            for index in range(1, count + 1):
                units.append({"name": f"X{letter}_{index}", "emitter": f"E{letter}"})
        # dummies that are not wholly shorted stay in the layout's netlist, so they are listed here too
        if device.dummies_on_base:
            dummies = sum(1 for row in self.grid for letter in row if letter is None)
            units += [{"name": f"XDUMMY_{index}", "emitter": "B"} for index in range(1, dummies + 1)]
        sizes = ""
        if device.emitter_perimeter is not None:
            sizes = f"a={number(device.emitter_area)}p p={number(device.emitter_perimeter)}u"
        return render("bjt_array.spice.j2", name=self.name, summary=self.summary(), ports=self.ports,
                      units=units, collector=device.rail, base="B", model=device.model, sizes=sizes)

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
    most = len(device.emitter_tracks)
    if len(steps) > most:
        raise KadriError(f"ratio '{ratio}' has {len(steps)} devices; the array wires at most {most}")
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
