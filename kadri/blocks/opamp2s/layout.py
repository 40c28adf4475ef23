"""Layout of the two-stage op-amp: four matched groups drawn by the unit array
engine, the kit's MIM plate and poly resistor, and our own routing on the
fourth metal, which the groups leave free.

The NMOS side holds the bias mirror at the bottom and the input pair above it,
the PMOS side one n-well with the mirror load and the driver M6 beside it. Cc
and Rz sit above the load. Every group is a subcell with its own labels, so the
layout checks can judge it alone; the top cell labels only the six ports.
"""

from dataclasses import dataclass, field

from kadri.blocks.opamp2s.netlist import render_netlist
from kadri.errors import KadriError
from kadri.layout.geometry import Rect, bound, centred, snap
from kadri.layout.magic import MagicScript, run_magic
from kadri.prims.array import UnitArray
from kadri.prims.base import Drawn
from kadri.prims.pattern import centroid_grid, centroid_rows, row_pattern

NAME = "opamp2s"
DUMMIES = 2
# Four rows at most: a taller array puts p-diffusion out of the kit's 15 um
# latch-up reach of its ring (LU.3).
ROWS = 4

# routing on the fourth metal, in the kit's widths (kit.routing)
EDGE_PIN = 1.0       # length of a port pin at the block edge
END_INSET = 0.40      # a first-stage wire over the end dummies, in from the last diffusion edge
TRACK_SPACE = 0.80     # between the third-metal tracks of the groups, for less coupling between nets

# clearances of the floorplan
RING_GAP = 1.0       # between two guard rings of one kind, bridged in met1
WELL_GAP = 1.5       # pair ring to the n-well of the PMOS side
PASSIVE_GAP = 1.5    # n-well to the MIM plate and the resistor's tap ring
CHANNEL = 1.0        # out1 channel above the load's n-well
RES_GAP = 1.5        # MIM plate to the resistor, and the resistor to the driver's n-well
ROUTE_PITCH = 1.2    # between two fourth-metal verticals whose spans overlap
LANDING_GAP = 0.6    # a landing pad below the MIM's bottom plate, on the plate's own metal


@dataclass(frozen=True)
class GroupPlan:
    key: str
    polarity: str
    devices: tuple          # device names in letter order A, B, C
    nets: dict              # device name -> (drain, gate, source)


GROUPS = (
    GroupPlan("bias", "n", ("m8", "m5", "m7"),
              {"m8": ("IBIAS", "IBIAS", "VSS"), "m5": ("tail", "IBIAS", "VSS"), "m7": ("OUT", "IBIAS", "VSS")}),
    GroupPlan("pair", "n", ("m1", "m2"),
              {"m1": ("n1", "INN", "tail"), "m2": ("out1", "INP", "tail")}),
    GroupPlan("load", "p", ("m3", "m4"),
              {"m3": ("n1", "n1", "VDD"), "m4": ("out1", "n1", "VDD")}),
    GroupPlan("driver", "p", ("m6",),
              {"m6": ("OUT", "out1", "VDD")}),
)
MATCHED = ("pair", "load", "bias")
LETTERS = "ABC"


def abba_rows(count, most):
    """ABBA rows for a pair of devices of count units each: as many rows as
    the count allows, up to most, each row holding an even share."""
    for rows in range(most, 0, -1):
        if count % (2 * rows) == 0:
            return [row_pattern("ABBA", {"A": count // rows, "B": count // rows}) for _ in range(rows)]
    raise KadriError(f"{count} units per device cannot be placed ABBA; use an even finger count")


def single_rows(count, rows):
    """Rows of one device; a count that does not divide leaves dummies at
    alternate ends of the top rows."""
    columns = -(-count // rows)
    spare = rows * columns - count
    grid = [["A"] * columns for _ in range(rows)]
    for index in range(spare):
        row = grid[rows - 1 - index]
        row[-1 if index % 2 == 0 else 0] = None
    return grid


@dataclass
class Group:
    plan: GroupPlan
    array: UnitArray
    x: float = 0.0
    y: float = 0.0

    @property
    def cell(self):
        return self.array.name

    @property
    def ring(self):
        return self.array.layout.ring.moved(self.x, self.y)

    @property
    def outline(self):
        """The ring, with the n-well round it on the PMOS side."""
        if self.plan.polarity == "p":
            return self.ring.grown(self.array.kit.rules.well_enclosure)
        return self.ring

    def pieces(self, net, kind="track"):
        """Third-metal pieces of a net in block coordinates, bottom first.
        Tracks run the width of the array; stubs are the gate pieces at its left."""
        found = []
        for layer, rect, owner in self.array.layout.shapes:
            if layer != "met3" or owner != net:
                continue
            long = rect.x1 > 0
            if (kind == "track") == long:
                found.append(rect.moved(self.x, self.y))
        if not found:
            raise KadriError(f"group {self.plan.key} has no {kind} of net {net}")
        return sorted(found, key=lambda rect: rect.cy)

    def device_of(self, letter):
        return self.plan.devices[LETTERS.index(letter)]


@dataclass
class Shape:
    route: str
    net: str
    layer: str
    rect: Rect


@dataclass
class Block:
    groups: dict = field(default_factory=dict)
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)           # (port, layer, rect)
    cc: list = field(default_factory=list)             # plate centres
    rz: tuple = None                                   # resistor centre
    well: list = field(default_factory=list)           # n-well fillers


class OpampLayout(Drawn):
    """The block drawn from a design: groups, passives and routes, all in um.
    write() leaves NAME.tcl, .spice, .placement and .gds, all or none."""

    name = NAME

    def __init__(self, design, kit):
        kit.require_layout()
        if kit.passive_shapes is None or kit.routing is None or kit.layers.met4 is None:
            raise KadriError(f"kit {kit.name} has no MIM, resistor or fourth-metal data for the op-amp layout")
        if design.kit != kit.name:
            raise KadriError(f"the design is for {design.kit}, not {kit.name}")
        if design.cc_plates not in (1, 2):
            raise KadriError(f"the layout draws Cc as one or two plates, and the design asks for {design.cc_plates}")
        if abs(design.rz_width - kit.passives.res_width) > 1e-9:
            raise KadriError(f"kit {kit.name} draws its resistor {kit.passives.res} only {kit.passives.res_width:g} um "
                             f"wide, and the design asks for {design.rz_width:g} um")
        self.design = design
        self.kit = kit
        self.rules = kit.rules
        self.wire_width = kit.routing.wire
        self.block = Block()
        self._groups()
        self._floorplan()
        self._route()

    # groups

    def _rows(self, plan):
        d = self.design.devices
        if plan.key == "pair":
            return abba_rows(d["m1"].fingers, ROWS)
        if plan.key == "load":
            return abba_rows(d["m3"].fingers, ROWS)
        if plan.key == "bias":
            counts = {letter: d[name].fingers for letter, name in zip(LETTERS, plan.devices)}
            if self.kit.bias_rows == 2:
                rows, factor = centroid_rows(counts)
                if factor != 1:
                    raise KadriError("the bias mirror needs an even finger count for every device, so its "
                                     "two-row centroid holds the sized devices; resize the op-amp")
                return rows
            try:
                return centroid_grid(counts, self.kit.bias_rows)
            except KadriError as error:
                raise KadriError(f"the bias mirror cannot be drawn in {self.kit.bias_rows} rows on "
                                 f"{self.kit.name} ({error}); resize the op-amp") from None
        return single_rows(d["m6"].fingers, ROWS)

    def _groups(self):
        d = self.design.devices
        for plan in GROUPS:
            lengths = {d[name].length for name in plan.devices}
            if len(lengths) != 1:
                raise KadriError(f"the {plan.key} devices {', '.join(plan.devices)} must share one length")
            if plan.key == "pair" and d["m1"].fingers != d["m2"].fingers:
                raise KadriError("m1 and m2 must have the same finger count")
            if plan.key == "load" and d["m3"].fingers != d["m4"].fingers:
                raise KadriError("m3 and m4 must have the same finger count")
            device = next(dev for dev in self.kit.devices.values() if dev.polarity == plan.polarity)
            nets = {letter: dict(zip("dgs", plan.nets[name])) for letter, name in zip(LETTERS, plan.devices)}
            # The source tracks go between the drain tracks, so in the bias mirror VSS
            # stands between OUT and the IBIAS and tail tracks.
            array = UnitArray(self.kit, device, lengths.pop(), self._rows(plan), nets, dummies=DUMMIES,
                              guard=True, name=f"{NAME}_{plan.key}", track_space=TRACK_SPACE,
                              sources_inside=True)
            self.block.groups[plan.key] = Group(plan, array)

    # floorplan

    def _floorplan(self):
        g = self.block.groups
        bias, pair, load, driver = g["bias"], g["pair"], g["load"], g["driver"]
        enclosure = self.rules.well_enclosure

        def put(group, x0, y0):
            ring = group.array.layout.ring
            group.x, group.y = snap(x0 - ring.x0), snap(y0 - ring.y0)

        put(bias, 0.0, 0.0)
        put(pair, 0.0, bias.ring.y1 + RING_GAP)
        put(load, enclosure, pair.ring.y1 + WELL_GAP + enclosure)
        put(driver, load.ring.x1 + RING_GAP, load.ring.y0)

        # one n-well: the gap between the load and the driver is filled
        self.block.well.append(Rect(load.ring.x1, load.outline.y0, driver.ring.x0, load.outline.y1))

        # Cc over the right end of the load, Rz between it and the driver; a
        # second plate abuts the first, so their bottom plates are one
        side = self.design.cc_side
        bottom = Rect(*self.kit.passive_box("cap_bottom", side))
        extent = Rect(*self.kit.passive_box("res_extent", self.design.rz_length))
        pitch = bottom.width
        plates = self.design.cc_plates
        rz_x = driver.outline.x0 - RES_GAP - extent.x1
        cc_x = rz_x + extent.x0 - RES_GAP - bottom.x1 - (plates - 1) * pitch
        cc_y = load.outline.y1 + CHANNEL + 2 * self.wire_width + PASSIVE_GAP - bottom.y0
        # They sit above the wells, so a load narrower than the plates and the
        # resistor moves them right, over the driver, rather than past the block's edge.
        shift = load.outline.x0 - (cc_x + bottom.x0)
        if shift > 0:
            rz_x, cc_x = rz_x + shift, cc_x + shift
            edge = max(group.outline.x1 for group in g.values())
            if rz_x + extent.x1 > edge:
                raise KadriError("Cc and Rz do not fit within the width of the groups")
        self.block.cc = [(snap(cc_x + index * pitch), snap(cc_y)) for index in range(plates)]
        self.block.rz = (snap(rz_x), snap(cc_y))

    # routing helpers

    def wire(self, route, net, layer, rect):
        self.block.shapes.append(Shape(route, net, layer, rect.snapped()))

    def vertical(self, route, net, x, y0, y1, layer="met4"):
        half = self.wire_width / 2
        self.wire(route, net, layer, Rect(x - half, min(y0, y1) - half, x + half, max(y0, y1) + half))

    def horizontal(self, route, net, y, x0, x1, layer="met4"):
        half = self.wire_width / 2
        self.wire(route, net, layer, Rect(min(x0, x1) - half, y - half, max(x0, x1) + half, y + half))

    def via(self, route, net, name, x, y):
        size = self.kit.routing.vias[name]
        self.wire(route, net, name, centred(x, y, size, size))

    def stack(self, route, net, x, y, top="met4", bottom="met1"):
        """Vias from bottom up to top at one point, with a pad on every metal
        below top; the route that lands there draws the top metal."""
        metals = self.kit.routing.metals
        if top not in metals or bottom not in metals or metals.index(bottom) >= metals.index(top):
            raise KadriError(f"route {route}: no via stack from {bottom} to {top} on kit {self.kit.name}")
        for index in range(metals.index(bottom), metals.index(top)):
            width, height = self.kit.routing.pads[metals[index]]
            self.wire(route, net, metals[index], centred(x, y, width, height))
            self.via(route, net, f"via{index + 1}", x, y)

    def drop(self, route, net, x, group, kind="track", span=None):
        """A vertical wire at x over every piece of the net in the group, a via on each; returns their ys."""
        ys = [piece.cy for piece in group.pieces(net, kind)]
        for piece in group.pieces(net, kind):
            reach = self.kit.routing.vias["via3"] / 2 + 0.05
            if not piece.x0 + reach <= x <= piece.x1 - reach:
                raise KadriError(f"route {route}: x = {x:.3f} um misses a {net} piece of the {group.plan.key}")
            self.via(route, net, "via3", x, piece.cy)
        return ys

    def clear_column(self, x, y0, y1):
        """x, or the nearest step of ROUTE_PITCH either side of it, where no
        fourth-metal vertical already drawn overlaps the span y0 to y1."""
        def free(candidate):
            return not any(shape.layer == "met4" and shape.rect.height > shape.rect.width
                           and shape.rect.y0 < y1 and shape.rect.y1 > y0
                           and abs(shape.rect.cx - candidate) < ROUTE_PITCH for shape in self.block.shapes)

        for step in range(41):
            candidate = snap(x + ROUTE_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1))
            if free(candidate):
                return candidate
        raise KadriError(f"no free column for a vertical near x = {x:.3f} um")

    def pin(self, port, layer, rect):
        self.block.pins.append((port, layer, rect.snapped()))

    def column(self, group, fraction):
        """An x over the array's units, fraction of the way across."""
        units = [unit.diff for unit in group.array.layout.units]
        x0 = min(rect.x0 for rect in units) + group.x
        x1 = max(rect.x1 for rect in units) + group.x
        return snap(x0 + fraction * (x1 - x0))

    # routes

    def _route(self):
        g = self.block.groups
        bias, pair, load, driver = g["bias"], g["pair"], g["load"], g["driver"]
        band = self.rules.ring_width
        half = self.wire_width / 2

        # tail: pair sources to the M5 drains
        x = self.column(bias, 0.30)
        ys = self.drop("tail", "tail", x, bias) + self.drop("tail", "tail", x, pair)
        self.vertical("tail", "tail", x, min(ys), max(ys))

        # VSS: the bias sources to its ring, the port on the bottom band
        x = self.column(bias, 0.10)
        ys = self.drop("VSS", "VSS", x, bias)
        foot = bias.ring.y0 + band / 2
        self.stack("VSS", "VSS", x, foot)
        self.vertical("VSS", "VSS", x, bias.ring.y0 + half, max(ys))
        self.pin("VSS", "met4", Rect(x - half, bias.ring.y0, x + half, bias.ring.y0 + EDGE_PIN))
        for fraction in (0.05, 0.5, 0.95):
            x = self.column(bias, fraction)
            self.wire("VSS", "VSS", "met1", Rect(x - 0.5, bias.ring.y1 - band, x + 0.5, pair.ring.y0 + band))

        # IBIAS: the diode's drain and every gate, to the bottom edge
        x = self.column(bias, 0.20)
        ys = self.drop("IBIAS", "IBIAS", x, bias)
        self.vertical("IBIAS", "IBIAS", x, bias.ring.y0 + half, max(ys))
        self.pin("IBIAS", "met4", Rect(x - half, bias.ring.y0, x + half, bias.ring.y0 + EDGE_PIN))

        # inputs: the gate stubs of two middle rows, straight out to the left edge
        rows = len(pair.array.rows)
        inn = pair.pieces("INN", "stub")[(rows - 1) // 2]
        inp = pair.pieces("INP", "stub")[rows // 2]
        for port, piece in (("INN", inn), ("INP", inp)):
            self.wire(port, port, "met3", Rect(pair.ring.x0, piece.y0, piece.x0, piece.y1))
            self.pin(port, "met3", Rect(pair.ring.x0, piece.y0, pair.ring.x0 + EDGE_PIN, piece.y1))

        # first-stage outputs: pair drains to the load over the dummies at either end,
        # so the two wires stand apart, and one span for both
        x_n1 = snap(max(self.column(pair, 0.0), self.column(load, 0.0)) + END_INSET)
        x_out1 = snap(min(self.column(pair, 1.0), self.column(load, 1.0)) - END_INSET)
        spans = []
        for net, x in (("n1", x_n1), ("out1", x_out1)):
            ys = self.drop(f"{net}:pair-load", net, x, pair) + self.drop(f"{net}:pair-load", net, x, load)
            spans.append((min(ys), max(ys)))
        low = min(span[0] for span in spans)
        high = max(span[1] for span in spans)
        for net, x in (("n1", x_n1), ("out1", x_out1)):
            self.vertical(f"{net}:pair-load", net, x, low, high)

        # out1 up to the channel, left to Cc's top plate and right to the M6 gates
        tops = [Rect(*self.kit.passive_box("cap_top", self.design.cc_side)).moved(*centre)
                for centre in self.block.cc]
        for left, right in zip(tops, tops[1:]):
            self.wire("out1:cc", "out1", self.kit.passive_shapes.cap_top_layer,
                      Rect(left.x1, left.y0, right.x0, left.y1))
        plate = Rect(tops[0].x0, tops[0].y0, tops[-1].x1, tops[0].y1)
        channel = snap(load.outline.y1 + CHANNEL + half)
        self.wire("out1:channel", "out1", "met4",
                  Rect(x_out1 - half, high + half, x_out1 + half, channel + half))
        x_cc = snap(min(max(x_out1, plate.x0 + 2.0), plate.x1 - 2.0))
        self.horizontal("out1:cc", "out1", channel, x_out1, x_cc)
        self._to_top_plate(x_cc, channel, plate)
        x_gate = snap(driver.x + driver.array.layout.units[0].diff.x0 - 1.1)
        self.horizontal("out1:m6", "out1", channel, x_out1, x_gate)
        ys = self.drop("out1:m6", "out1", x_gate, driver, "stub")
        self.vertical("out1:m6", "out1", x_gate, min(ys), max(max(ys), channel))

        # OUT: the M7 drains straight up to the M6 drains near the driver's left end,
        # the port on the bottom edge below
        x_out = self.clear_column(self.column(driver, 0.15), bias.ring.y0, driver.ring.y1)
        ys = self.drop("OUT", "OUT", x_out, bias) + self.drop("OUT", "OUT", x_out, driver)
        self.vertical("OUT", "OUT", x_out, bias.ring.y0 + half, max(ys))
        self.pin("OUT", "met4", Rect(x_out - half, bias.ring.y0, x_out + half, bias.ring.y0 + EDGE_PIN))

        # Rz: its head to the Cc bottom plate (cz), its foot to the nearest M6 drain track
        rz_x, rz_y = self.block.rz
        head = Rect(*self.kit.passive_box("res_head", self.design.rz_length)).moved(rz_x, rz_y)
        foot = Rect(head.x0, 2 * rz_y - head.y1, head.x1, 2 * rz_y - head.y0)
        bottom = Rect(*self.kit.passive_box("cap_bottom", self.design.cc_side)).moved(*self.block.cc[-1])
        # a short head (one row of contacts) takes its stack at its centre
        tall = head.height > 0.6
        y = snap(head.y1 - 0.3 if tall else head.cy)
        layer = self.kit.passive_shapes.cap_bottom_layer
        self.stack("cz", "cz", head.cx, y, top=layer)
        self.wire("cz", "cz", layer, Rect(bottom.x1 - 0.5, y - 0.25, head.cx + 0.25, y + 0.25))
        y = snap(foot.y0 + 0.3 if tall else foot.cy)
        self.stack("OUT:rz", "OUT", foot.cx, y)
        self.horizontal("OUT:rz", "OUT", y, foot.cx, x_out)
        self.vertical("OUT:rz", "OUT", x_out, max(ys), y)

        # VDD: the source tracks of each PMOS group to its ring; the rings bridged; the port on top
        x = self.column(load, 0.25)
        ys = self.drop("VDD", "VDD", x, load)
        self.stack("VDD", "VDD", x, load.ring.y0 + band / 2)
        self.vertical("VDD", "VDD", x, load.ring.y0 + band / 2, max(ys))
        x = self.column(driver, 0.75)
        ys = self.drop("VDD", "VDD", x, driver)
        top = driver.ring.y1 - band / 2
        self.stack("VDD", "VDD", x, top)
        self.vertical("VDD", "VDD", x, min(ys), driver.ring.y1 - half)
        self.pin("VDD", "met4", Rect(x - half, driver.ring.y1 - EDGE_PIN, x + half, driver.ring.y1))
        for y in (load.ring.y0 + band / 2, load.ring.y1 - band / 2):
            self.wire("VDD", "VDD", "met1", Rect(load.ring.x1 - band, y - 0.5, driver.ring.x0 + band, y + 0.5))

    def _to_top_plate(self, x, channel, plate):
        """out1 from the channel up to Cc's top plate. Where the plate's
        terminal is above the routing metal, the stack lands outside the
        bottom plate and a tab on the top metal reaches over to the plate."""
        layer = self.kit.passive_shapes.cap_top_layer
        half = self.wire_width / 2
        if layer == "met4":
            self.wire("out1:cc", "out1", "met4", Rect(x - half, channel + half, x + half, plate.y0 + 2 * half))
            return
        bottom = Rect(*self.kit.passive_box("cap_bottom", self.design.cc_side)).moved(*self.block.cc[0])
        metals = self.kit.routing.metals
        below = metals[metals.index(layer) - 1]
        landing = snap(bottom.y0 - LANDING_GAP - self.kit.routing.pads[below][1] / 2)
        if landing - channel < 2 * half + self.rules.met3_space:
            raise KadriError("Cc sits too low over the channel for out1 to land below its bottom plate")
        self.wire("out1:cc", "out1", "met4", Rect(x - half, channel + half, x + half, landing + half))
        self.stack("out1:cc", "out1", x, landing, top=layer, bottom="met4")
        width, height = self.kit.routing.pads[layer]
        self.wire("out1:cc", "out1", layer, Rect(x - width / 2, landing - height / 2, x + width / 2, plate.y0 + width))

    # outputs

    def area(self):
        box = self.outline()
        return box.width * box.height

    def outline(self):
        rects = [group.outline for group in self.block.groups.values()]
        rects += [shape.rect for shape in self.block.shapes]
        for x, y in self.block.cc:
            rects.append(Rect(*self.kit.passive_box("cap_bottom", self.design.cc_side)).moved(x, y))
        rects.append(Rect(*self.kit.passive_box("res_extent", self.design.rz_length)).moved(*self.block.rz))
        return bound(rects)

    def routes(self):
        """Per route: net, wire length along its centre lines, and via count."""
        table = {}
        for shape in self.block.shapes:
            entry = table.setdefault(shape.route, {"net": shape.net, "length": 0.0, "vias": 0})
            if shape.layer.startswith("via"):
                entry["vias"] += 1
            elif shape.layer in ("met3", "met4") and shape.rect.width != shape.rect.height:
                entry["length"] += max(shape.rect.width, shape.rect.height) - min(shape.rect.width, shape.rect.height)
        return table

    def placement(self):
        """Device name -> units, and their centres in block coordinates."""
        table = {}
        for group in self.block.groups.values():
            for unit in group.array.layout.units:
                if unit.device is None:
                    continue
                name = group.device_of(unit.device)
                table.setdefault(name, []).append((round(unit.diff.cx + group.x, 4), round(unit.diff.cy + group.y, 4)))
        return dict(sorted(table.items()))

    def report(self):
        box = self.outline()
        lines = [f"{NAME}: {self.kit.name}, drawn from {self.design.kit} design, "
                 f"{box.width:.2f} x {box.height:.2f} um, {self.area():.0f} um2", ""]
        lines.append("group   cell              rows  columns  origin_x  origin_y")
        for key, group in self.block.groups.items():
            lines.append(f"{key:<7} {group.cell:<17} {len(group.array.rows):>4}  {len(group.array.rows[0]):>7}  "
                         f"{group.x:>8.3f}  {group.y:>8.3f}")
        lines += ["", "device  group    units  length_um  centroid_x_um  centroid_y_um"]
        placement = self.placement()
        for name, points in placement.items():
            group = next(key for key, item in self.block.groups.items() if name in item.plan.devices)
            cx = sum(x for x, _ in points) / len(points)
            cy = sum(y for _, y in points) / len(points)
            lines.append(f"{name:<7} {group:<7} {len(points):>6}  {self.design.devices[name].length:>9g}  "
                         f"{cx:>13.4f}  {cy:>13.4f}")
        for index, (x, y) in enumerate(self.block.cc, 1):
            lines.append(f"cc_{index}    plate  {self.design.cc_side:g} x {self.design.cc_side:g} um at ({x:.3f}, {y:.3f})")
        lines.append(f"rz      {self.design.rz_width:g} x {self.design.rz_length:g} um at "
                     f"({self.block.rz[0]:.3f}, {self.block.rz[1]:.3f})")
        lines += ["", "route            net    length_um  vias"]
        for route, entry in sorted(self.routes().items()):
            lines.append(f"{route:<16} {entry['net']:<6} {entry['length']:>9.3f}  {entry['vias']:>4}")
        return "\n".join(lines) + "\n"

    def netlist(self):
        return render_netlist(self.design, self.kit)

    def tcl(self):
        layers = self.kit.layers
        names = {name: getattr(layers, name) for name in ("met1", "via1", "met2", "via2", "met3", "via3", "met4",
                                                           "via4", "met5", "via5", "met6", "nwell")}
        subcells = [group.array.script() for group in self.block.groups.values()]
        script = MagicScript(NAME)
        shapes = self.kit.passive_shapes
        script.generated("cap", shapes.cap_generator, w=self.design.cc_side, l=self.design.cc_side,
                         **shapes.cap_options)
        script.generated("res", shapes.res_generator, l=self.design.rz_length, guard=1, **shapes.res_options)
        for group in self.block.groups.values():
            script.instance(group.cell, f"X{group.plan.key}", group.x, group.y)
        for index, (x, y) in enumerate(self.block.cc, 1):
            script.instance("$cap", f"Xcc_{index}", x, y)
        script.instance("$res", "Xrz", *self.block.rz)
        for rect in self.block.well:
            script.paint(names["nwell"], rect.snapped())
        for shape in self.block.shapes:
            script.paint(names[shape.layer], shape.rect)
        for port, layer, rect in self.block.pins:
            script.paint(names[layer], rect)
            script.label(port, snap(rect.cx), snap(rect.cy), names[layer])
        return script.text(subcells=subcells)

    def gds(self, path):
        cells = [group.cell for group in self.block.groups.values()]
        return run_magic(self.kit, self.tcl(), path, NAME, new_cells=cells, finish=self._add_marks)

    def _add_marks(self, path):
        """The layers that Magic leaves out of the kit's resistor cell."""
        marks = self.kit.passive_shapes.res_marks
        if not marks:
            return
        import klayout.db as kdb
        layout = kdb.Layout()
        layout.read(str(path))
        prefix = self.kit.passive_shapes.res_generator.split("::")[-1] + "_"
        cells = [cell for cell in layout.each_cell() if cell.name.startswith(prefix)]
        if len(cells) != 1:
            raise KadriError(f"the GDS holds {len(cells)} resistor cells named {prefix}*, where one was drawn")
        for (layer, datatype), spec in marks:
            half = self.design.rz_length / 2
            x0, y0, x1, y1 = (k * half + c for k, c in spec)
            index = layout.layer(layer, datatype)
            cells[0].shapes(index).insert(kdb.DBox(x0, y0, x1, y1))
        layout.write(str(path))
