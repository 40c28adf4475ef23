"""Unit array engine: kit-generated unit transistors placed and wired by our own code.

Every active unit is one finger of the kit's unit width. Units of the first
device face up (gate contact and wiring above the row), units of the second
face down, and further devices alternate, so the first two devices see the
same wiring mirrored. Units in the right half of a row are mirrored left to
right, which gives every device as many source-left as source-right fingers.
"""

import math
from dataclasses import dataclass, field

from kadri.errors import KadriError
from kadri.layout.geometry import Rect, bound, centred, snap
from kadri.layout.magic import MagicScript

TRACK_GAP = 0.40      # gate line to the first track
ROW_GAP = 0.60        # between the outer tracks of neighbouring rows
STACK_OFFSET = 0.50   # gate via stack, left of the first dummy
VIA2_STEP = 0.60      # via1 to via2 in the gate stack
SPINE_CLEAR = 0.30
RING_CLEAR = 0.50
CONTACT_PIECE = 0.50   # length of one contact piece along a ring side


@dataclass
class Unit:
    device: str | None      # letter, None for a dummy
    row: int
    column: int
    up: bool
    mirrored: bool
    diff: Rect = None

    @property
    def orientation(self):
        if self.up:
            return "h" if self.mirrored else "0"
        return "180" if self.mirrored else "v"


@dataclass
class Piece:
    """A third-metal stretch of one net, drawn later from the common left edge to x1."""
    net: str
    y0: float
    y1: float
    x1: float

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


@dataclass
class ArrayLayout:
    units: list = field(default_factory=list)
    shapes: list = field(default_factory=list)      # (layer, Rect, net)
    labels: list = field(default_factory=list)      # (net, x, y, layer)
    ring: Rect = None
    inner: Rect = None


class UnitArray:
    """A matched group of units in one or more rows.

    rows: list of rows, each a list of device letters, left to right; None
    is a dummy, for a row that cannot be filled.
    nets: letter -> {"d": drain net, "g": gate net, "s": source net}.
    track_space: space between neighbouring third-metal tracks, the kit's
    minimum unless given.
    sources_inside: the source tracks take the slots next to the first
    drain track, so they stand between the drains of the first two devices
    and those of further devices.
    """

    def __init__(self, kit, device, length, rows, nets, dummies=2, guard=True, name="array", track_space=None,
                 sources_inside=False):
        self.kit = kit
        self.device = device
        self.length = length
        self.rows = [list(row) for row in rows]
        self.nets = nets
        self.dummies = dummies
        self.guard = guard
        self.name = name
        self.sources_inside = sources_inside
        self.track_space = kit.rules.met3_space if track_space is None else track_space
        kit.check_length(length)
        if self.track_space < kit.rules.met3_space:
            raise KadriError(f"tracks {self.track_space:g} um apart break the third-metal spacing of "
                             f"{kit.rules.met3_space:g} um")
        if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
            raise KadriError(f"the dummy count must be a whole number of 0 or more, not {dummies!r}")
        if not guard:
            raise KadriError("an array without its guard ring has no body connection; drop --no-guard")
        if not self.rows or any(not row for row in self.rows):
            raise KadriError("an array needs at least one unit in every row")
        widths = {len(row) for row in self.rows}
        if len(widths) != 1:
            raise KadriError("every row of an array must have the same number of units")
        self.order = sorted({letter for row in self.rows for letter in row if letter is not None})
        missing = [letter for letter in self.order if letter not in nets]
        if missing:
            raise KadriError(f"no nets given for device(s) {''.join(missing)}")
        self.layout = self._place()

    # geometry of one unit

    @property
    def diff_width(self):
        return snap(self.length + 2 * self.device.shape.sd_extension)

    @property
    def pitch(self):
        return snap(self.diff_width + self.kit.rules.diff_space)

    def _strips(self, unit):
        """Left and right source/drain met1 strips of a unit."""
        shape = self.device.shape
        d = unit.diff
        y0, y1 = d.y0 + shape.sd_end, d.y1 - shape.sd_end
        left = Rect(d.x0 + shape.sd_inset, y0, d.x0 + shape.sd_inset + shape.sd_width, y1)
        right = Rect(d.x1 - shape.sd_inset - shape.sd_width, y0, d.x1 - shape.sd_inset, y1)
        return left, right

    def _gate_strip(self, unit):
        shape = self.device.shape
        d = unit.diff
        half = max(d.width - 2 * shape.gate_inset, shape.gate_min_width) / 2
        if unit.up:
            return Rect(d.cx - half, d.y1 + shape.gate_y0, d.cx + half, d.y1 + shape.gate_y1)
        return Rect(d.cx - half, d.y0 - shape.gate_y1, d.cx + half, d.y0 - shape.gate_y0)

    def _cell_origin(self, unit):
        """Lower-left corner of the generator's cell box for this unit."""
        shape = self.device.shape
        d = unit.diff
        x0 = d.x0 - (shape.right_of_diff if unit.mirrored else shape.bbox_dx)
        y0 = d.y0 - (shape.bbox_dy if unit.up else shape.top_above_diff)
        return snap(x0), snap(y0)

    # placement

    def _orient(self):
        """Up or down, and mirrored or not, for every active unit.

        Every row follows the same rule, so in a two-row array each device
        has as many units wired to the inner tracks as to the outer ones.
        """
        oriented = []
        for row in self.rows:
            columns = len(row)
            seen = {}
            entries = []
            for column, letter in enumerate(row):
                if letter is None:
                    entries.append(None)
                    continue
                index = self.order.index(letter)
                count = seen.get(letter, 0)
                seen[letter] = count + 1
                if index == 0:
                    up = True
                elif index == 1:
                    up = False
                else:
                    up = count % 2 == 0
                entries.append([letter, up, column >= columns / 2])
            oriented.append(entries)
        return oriented

    def _place(self):
        kit, rules, shape = self.kit, self.kit.rules, self.device.shape
        width = kit.unit_width
        layout = ArrayLayout()
        oriented = self._orient()
        rail = self.device.rail

        # track slots, shared by both sides of every row
        drains = [self.nets[letter]["d"] for letter in self.order]
        sources = [self.nets[letter]["s"] for letter in self.order]
        slots = {}
        if self.sources_inside:
            for net in drains[:2]:
                slots[net] = 0
            for net in sources + drains[2:]:
                if net not in slots:
                    slots[net] = max(slots.values()) + 1
        else:
            for index, net in enumerate(drains):
                if net not in slots:
                    slots[net] = 0 if index < 2 else index - 1
            next_slot = max(slots.values()) + 1
            for net in sources:
                if net not in slots:
                    slots[net] = next_slot
                    next_slot += 1
        slot_count = max(slots.values()) + 1
        track_pitch = rules.track_width + self.track_space

        # vertical budget of one row, with its diffusion at y = 0 .. width
        gate_top = width + shape.gate_y1 + rules.gate_line_gap
        gate_bottom = -shape.gate_y1 - rules.gate_line_gap
        first_track = gate_top + rules.gate_line_width + TRACK_GAP
        reach = first_track + slot_count * track_pitch - self.track_space
        below = reach - width    # symmetric about the diffusion centre

        columns = len(self.rows[0]) + 2 * self.dummies
        x_units = 0.0
        x_right = x_units + (columns - 1) * self.pitch + self.diff_width
        x_stack = x_units - STACK_OFFSET
        pad_left = x_stack - VIA2_STEP - 0.2

        # nets and their pieces, collected row by row
        pieces = []
        row_offset = 0.0
        for row_index, entries in enumerate(oriented):
            if row_index:
                row_offset += reach + ROW_GAP + below
            y = lambda value: snap(value + row_offset)
            cells = [None] * self.dummies + entries + [None] * self.dummies
            row_units = []
            for column, entry in enumerate(cells):
                x0 = x_units + column * self.pitch
                diff = Rect(snap(x0), y(0), snap(x0 + self.diff_width), y(width))
                if entry is None:
                    unit = Unit(None, row_index, column, True, column >= columns / 2, diff)
                else:
                    unit = Unit(entry[0], row_index, column, entry[1], entry[2], diff)
                row_units.append(unit)
            layout.units.extend(row_units)

            # dummies: everything tied together in met1, bridged to the ring later
            dummy_blocks = []
            for unit in row_units:
                if unit.device is not None:
                    continue
                d = unit.diff
                block = Rect(d.x0 + shape.sd_inset, d.y0, d.x1 - shape.sd_inset, d.y1 + shape.gate_y1)
                layout.shapes.append(("met1", block, rail))
                dummy_blocks.append(block)
            bridge_half = min(0.15, width / 2)
            for left_block, right_block in zip(dummy_blocks, dummy_blocks[1:]):
                if right_block.x0 - left_block.x1 < self.pitch:
                    layout.shapes.append(("met1", Rect(left_block.x1, y(width / 2 - bridge_half),
                                                       right_block.x0, y(width / 2 + bridge_half)), rail))

            # tracks of both sides
            for side in ("up", "down"):
                side_units = [u for u in row_units if u.device is not None and u.up == (side == "up")]
                if not side_units:
                    continue

                def track_centre(net):
                    offset = first_track + slots[net] * track_pitch + rules.track_width / 2
                    return y(offset) if side == "up" else y(width - offset)

                gate_nets = {self.nets[u.device]["g"] for u in side_units}
                if len(gate_nets) != 1:
                    raise KadriError(f"row {row_index} has gates {sorted(gate_nets)} on one side; "
                                     "the engine wires one gate net per side")
                gate_net = gate_nets.pop()
                if side == "up":
                    line = Rect(x_stack - 0.2, y(gate_top), x_right, y(gate_top + rules.gate_line_width))
                else:
                    line = Rect(x_stack - 0.2, y(gate_bottom - rules.gate_line_width), x_right, y(gate_bottom))
                layout.shapes.append(("met1", line, gate_net))
                layout.shapes.append(("via1", centred(x_stack, line.cy, rules.via1_size, rules.via1_size), gate_net))
                layout.shapes.append(("met2", Rect(pad_left, line.cy - 0.2, x_stack + 0.15, line.cy + 0.2), gate_net))
                layout.shapes.append(("via2", centred(x_stack - VIA2_STEP, line.cy, rules.via2_size, rules.via2_size), gate_net))
                stub_right = x_stack - VIA2_STEP + 0.25
                pieces.append(Piece(gate_net, line.cy - rules.track_width / 2, line.cy + rules.track_width / 2,
                                    stub_right))

                for unit in side_units:
                    gate = self._gate_strip(unit)
                    if side == "up":
                        layout.shapes.append(("met1", Rect(gate.x0, gate.y0, gate.x1, line.y0 + 0.05), gate_net))
                    else:
                        layout.shapes.append(("met1", Rect(gate.x0, line.y1 - 0.05, gate.x1, gate.y1), gate_net))
                    left, right = self._strips(unit)
                    source, drain = (right, left) if unit.mirrored else (left, right)
                    for strip, role in ((source, "s"), (drain, "d")):
                        net = self.nets[unit.device][role]
                        x = strip.cx
                        via_y = strip.cy
                        track_y = track_centre(net)
                        layout.shapes.append(("met1", centred(x, via_y, rules.via1_size, rules.via1_pad), net))
                        layout.shapes.append(("via1", centred(x, via_y, rules.via1_size, rules.via1_size), net))
                        layout.shapes.append(("via2", centred(x, track_y, rules.via2_size, rules.via2_size), net))
                        half = rules.strap_width / 2
                        if side == "up":
                            strap = Rect(x - half, via_y - 0.2, x + half, track_y + 0.25)
                        else:
                            strap = Rect(x - half, track_y - 0.25, x + half, via_y + 0.2)
                        layout.shapes.append(("met2", strap, net))

                for net in sorted({self.nets[u.device]["d"] for u in side_units}
                                  | {self.nets[u.device]["s"] for u in side_units}):
                    cy = track_centre(net)
                    pieces.append(Piece(net, cy - rules.track_width / 2, cy + rules.track_width / 2, x_right + 0.3))

        # spines for nets in more than one piece
        by_net = {}
        for piece in pieces:
            by_net.setdefault(piece.net, []).append(piece)
        spine_nets = [net for net in sorted(by_net) if len(by_net[net]) > 1]
        spine_x = {}
        x = pad_left - SPINE_CLEAR - rules.strap_width / 2
        for net in spine_nets:
            spine_x[net] = x
            x -= rules.strap_width + 0.4
        if spine_nets:
            x_left = min(spine_x.values()) - 0.3
        else:
            x_left = pad_left - 0.6
        x_left = snap(x_left)

        for piece in pieces:
            rect = Rect(x_left, piece.y0, piece.x1, piece.y1).snapped()
            layout.shapes.append(("met3", rect, piece.net))
        for net in spine_nets:
            ys = [piece.cy for piece in by_net[net]]
            x = spine_x[net]
            half = rules.strap_width / 2
            layout.shapes.append(("met2", Rect(x - half, min(ys) - 0.25, x + half, max(ys) + 0.25).snapped(), net))
            for cy in ys:
                layout.shapes.append(("via2", centred(x, cy, rules.via2_size, rules.via2_size).snapped(), net))
        # A net in pieces is labelled half way up its spine, so the pieces
        # above and below reach the port through equal wiring.
        for net in sorted(by_net):
            if net in spine_x:
                ys = [piece.cy for piece in by_net[net]]
                layout.labels.append((net, snap(spine_x[net]), snap((min(ys) + max(ys)) / 2), "met2"))
            else:
                layout.labels.append((net, snap(x_left + 0.15), snap(by_net[net][0].cy), "met3"))

        # guard ring
        core = bound([rect for _, rect, _ in layout.shapes] + [u.diff for u in layout.units])
        inner = core.grown(RING_CLEAR).snapped()
        outer = inner.grown(rules.ring_width).snapped()
        layout.ring = outer
        for unit_row in range(len(oriented)):
            row_dummies = [u for u in layout.units if u.device is None and u.row == unit_row]
            if not row_dummies:
                continue
            first, last = row_dummies[0], row_dummies[-1]
            mid = first.diff.cy
            half = min(0.15, width / 2)
            layout.shapes.append(("met1", Rect(inner.x0 - 0.05, mid - half, first.diff.x0 + shape.sd_inset + 0.05, mid + half).snapped(), rail))
            layout.shapes.append(("met1", Rect(last.diff.x1 - shape.sd_inset - 0.05, mid - half, inner.x1 + 0.05, mid + half).snapped(), rail))
        # the middle of the band is mcon, so the label sits at its inner edge
        layout.labels.append((rail, snap(inner.x0 - 0.05), snap(outer.cy), "met1"))
        layout.inner = inner

        # a source on the rail net is tied down to the bottom band of the ring
        if rail in by_net and rail not in gate_nets_of(self.nets):
            pieces_of_rail = by_net[rail]
            band = (outer.y0 + inner.y0) / 2
            top = min(piece.cy for piece in pieces_of_rail)
            if rail in spine_x:
                x = spine_x[rail]
            else:
                x = x_left + 0.3
                layout.shapes.append(("via2", centred(x, top, rules.via2_size, rules.via2_size).snapped(), rail))
            half = rules.strap_width / 2
            layout.shapes.append(("met2", Rect(x - half, band - 0.2, x + half, top).snapped(), rail))
            layout.shapes.append(("met1", centred(x, band, rules.via1_size, rules.via1_pad).snapped(), rail))
            layout.shapes.append(("via1", centred(x, band, rules.via1_size, rules.via1_size).snapped(), rail))
        return layout

    # outputs

    def placement(self):
        """Unit positions per device, in um, from the drawn diffusion centres."""
        table = {}
        for unit in self.layout.units:
            key = unit.device or "dummy"
            table.setdefault(key, []).append((round(unit.diff.cx, 4), round(unit.diff.cy, 4)))
        return table

    def tcl(self):
        return self.script().text()

    def script(self):
        kit, layers = self.kit, self.kit.layers
        script = MagicScript(self.name)
        script.unit(self.device.generator, w=kit.unit_width, l=self.length, nf=1, guard=0, topc=1, botc=0,
                    **kit.unit_options)
        for index, unit in enumerate(self.layout.units):
            x, y = self._cell_origin(unit)
            name = f"X{unit.device}_{index}" if unit.device else f"XDUMMY_{index}"
            script.place(name, x, y, unit.orientation)
        layer_names = {"met1": layers.met1, "met2": layers.met2, "met3": layers.met3,
                       "via1": layers.via1, "via2": layers.via2}
        for layer, rect, _ in self.layout.shapes:
            script.paint(layer_names[layer], rect.snapped())
        self._ring(script)
        for net, x, y, layer in self.layout.labels:
            script.label(net, x, y, layer_names[layer])
        return script

    def _ring(self, script):
        paint_ring(script, self.kit, self.layout.inner, self.layout.ring, self.device.polarity == "p")


def gate_nets_of(nets):
    return {entry["g"] for entry in nets.values()}


def _band_centres(outer, band, inset):
    """The four sides of a ring, each shrunk by inset across its width."""
    a = outer.grown(-inset)
    b = outer.grown(-(band - inset))
    return [Rect(a.x0, a.y0, a.x1, b.y0), Rect(a.x0, b.y1, a.x1, a.y1),
            Rect(a.x0, a.y0, b.x0, a.y1), Rect(b.x1, a.y0, a.x1, a.y1)]


def paint_ring(script, kit, inner, outer, in_well):
    """A closed tap ring between inner and outer: n-well taps inside a well, or substrate taps."""
    rules, layers = kit.rules, kit.layers
    band = rules.ring_width
    sides = [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
             Rect(outer.x0, outer.y0, inner.x0, outer.y1), Rect(inner.x1, outer.y0, outer.x1, outer.y1)]
    if in_well:
        script.paint(layers.nwell, outer.grown(rules.well_enclosure).snapped())
        tap, contact, pitch = layers.ntap, layers.ntap_contact, rules.ntap_contact_pitch
    else:
        tap, contact, pitch = layers.ptap, layers.ptap_contact, rules.ptap_contact_pitch
    cuts = _band_centres(outer, band, (band - rules.ring_cut_width) / 2)
    mcons = _band_centres(outer, band, (band - rules.ring_mcon_width) / 2)
    for side in sides:
        script.paint(tap, side.snapped())
    for side in cuts:
        for piece in _pieces(side, CONTACT_PIECE, pitch):
            script.paint(contact, piece.snapped())
    # a kit without local interconnect contacts its taps straight to the first metal
    for side in sides:
        if layers.li:
            script.paint(layers.li, side.snapped())
        script.paint(layers.met1, side.snapped())
    if layers.mcon:
        for side in mcons:
            for piece in _pieces(side, CONTACT_PIECE, pitch):
                script.paint(layers.mcon, piece.snapped())


def _pieces(side, length, pitch):
    """Pieces of a ring side, length long along it and at most pitch apart,
    the first and last at its ends."""
    along_x = side.width >= side.height
    start, end = (side.x0, side.x1) if along_x else (side.y0, side.y1)
    span = end - start
    if span <= 2 * length:
        return [side]
    count = max(1, math.ceil((span - length) / pitch - 1e-9))
    step = (span - length) / count
    pieces = []
    for index in range(count + 1):
        a = snap(start + index * step)
        b = a + length
        pieces.append(Rect(a, side.y0, b, side.y1) if along_x else Rect(side.x0, a, side.x1, b))
    return pieces
