"""Units, their terminal nets and the tap rings of one cell, read from its GDS with KLayout."""

from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from kadri.errors import KadriError


class CheckFailure(KadriError):
    """A layout check found a broken rule."""


@dataclass
class Unit:
    kind: str               # "nmos", "pmos" or "pnp"
    nets: dict              # terminal -> net id
    centre: tuple           # area centroid of the gate or emitter, in dbu, as Fractions
    area: int               # dbu^2
    box: db.Box

    @property
    def body(self):
        return self.nets["C"] if self.kind == "pnp" else self.nets["B"]

    @property
    def is_dummy(self):
        # a pnp with its emitter on its base net carries no current, whatever that net is
        if self.kind == "pnp":
            return self.nets["E"] == self.nets["B"]
        return all(net == self.body for net in self.nets.values())

    @property
    def identity(self):
        """Terminals that tell one device of a group from another: drains or the emitter."""
        if self.kind == "pnp":
            return ("E",)
        return ("S", "D")


@dataclass
class Extraction:
    cell: str
    dbu: float
    units: list = field(default_factory=list)
    names: dict = field(default_factory=dict)          # net id -> set of port labels
    label_nets: dict = field(default_factory=dict)     # port label -> set of net ids
    taps: db.Region = None                             # taps that belong to no bipolar unit
    device_taps: db.Region = None
    diffusions: db.Region = None
    stray_labels: list = field(default_factory=list)   # (text, where) of labels on no metal
    inner_labels: int = 0                              # labels inside subcells, not read

    def um(self, value):
        return float(value) * self.dbu

    def where(self, unit):
        return f"({self.um(unit.centre[0]):.3f}, {self.um(unit.centre[1]):.3f}) um"

    def net_name(self, net):
        labels = self.names.get(net)
        return ",".join(sorted(labels)) if labels else None

    def groups(self):
        """Units by kind; each kind of device is judged as its own group."""
        grouped = {}
        for unit in self.units:
            grouped.setdefault(unit.kind, []).append(unit)
        return grouped


def read_layout(path, cell=None):
    path = Path(path)
    if path.is_dir():
        raise KadriError(f"GDS {path} is a folder, not a file")
    if not path.is_file():
        raise KadriError(f"GDS {path} is not there")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KadriError(f"GDS {path} cannot be read: {str(error).splitlines()[0]}")
    if cell is None:
        tops = layout.top_cells()
        if not tops:
            raise KadriError(f"GDS {path} holds no cell")
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise KadriError(f"GDS {path} has {len(tops)} top cells ({names}); name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise KadriError(f"GDS {path} has no cell '{cell}'")
    return layout, top


def _flat_copy(layout, top):
    """The cell flattened into a layout of its own, with only its own labels kept.

    Labels inside the kit's device cells (Emitter, Base ...) are dropped, so
    every net is named by the ports of the cell that is judged. Returns the
    layout, its cell and the number of labels dropped.
    """
    flat = db.Layout()
    flat.dbu = layout.dbu
    target = flat.create_cell(top.name)
    inner = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        into = flat.layer(info)
        shapes = target.shapes(into)
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            if not iterator.shape().is_text():
                shapes.insert(iterator.shape(), iterator.trans())
            elif iterator.cell_index() != top.cell_index():
                inner += 1
            iterator.next()
        for shape in top.shapes(index).each(db.Shapes.STexts):
            shapes.insert(shape)
    return flat, target, inner


def _copied(iterator):
    region = db.Region()
    region.insert(iterator)
    return region


def _centroid(region):
    """Area centroid of a region in dbu, exact."""
    area = 0
    mx = 0
    my = 0
    for polygon in region.each_merged():
        # hull and holes run in opposite senses, so holes subtract
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for points in contours:
            for index, a in enumerate(points):
                b = points[(index + 1) % len(points)]
                cross = a.x * b.y - b.x * a.y
                area += cross
                mx += (a.x + b.x) * cross
                my += (a.y + b.y) * cross
    if area == 0:
        raise KadriError("a unit has no area")
    return (Fraction(mx, 3 * area), Fraction(my, 3 * area)), abs(area) // 2


def extract(kit, path, cell=None):
    """Read one cell and return its units with the nets of their terminals."""
    layout, top = read_layout(path, cell)
    flat, target, inner_labels = _flat_copy(layout, top)
    gds = kit.gds
    box = target.bbox()
    if box.empty():
        raise KadriError(f"cell {target.name} is empty")
    substrate_layer = flat.layer(db.LayerInfo("kadri_substrate"))
    target.shapes(substrate_layer).insert(box.enlarged(1000))

    # Plain regions are copied out first, because a region read lazily from
    # the layout comes back empty while the extractor holds it.
    def plain(pair):
        return _copied(target.begin_shapes_rec(flat.layer(*pair)))

    plain_markers = plain(gds.bipolar)
    if gds.tap is None:
        plain_taps = _taps(plain(gds.diff), plain(gds.pplus), plain(gds.nwell))
        plain_diffusions = plain(gds.diff) - plain_taps
    else:
        plain_taps = plain(gds.tap)
        plain_diffusions = plain(gds.diff)
    stray = _stray_labels(flat, target, gds)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, target, []))

    def drawn(pair, name):
        return l2n.make_polygon_layer(flat.layer(*pair), name)

    def derived(region, name):
        l2n.register(region, name)
        return region

    poly = drawn(gds.poly, "poly")
    nwell = drawn(gds.nwell, "nwell")
    pplus = drawn(gds.pplus, "pplus")
    if gds.tap is None:
        active = drawn(gds.diff, "active")
        tap = derived(_taps(active, pplus, nwell), "tap")
        diff = derived(active - tap, "diff")
    else:
        diff = drawn(gds.diff, "diff")
        tap = drawn(gds.tap, "tap")
    marker = drawn(gds.bipolar, "bipolar")
    contact = drawn(gds.contact, "contact")
    conductors = [drawn(pair, f"conductor{index}") for index, pair in enumerate(gds.conductors)]
    vias = [drawn(pair, f"via{index}") for index, pair in enumerate(gds.vias)]
    texts = [[l2n.make_text_layer(flat.layer(*pair), f"text{index}_{number}")
              for number, pair in enumerate(pairs)] for index, pairs in enumerate(gds.texts)]
    substrate = derived(l2n.make_polygon_layer(substrate_layer, "box") - nwell, "substrate")

    # device layers
    gate = derived(poly & diff, "gate")
    ngate = derived((gate - nwell).not_interacting(marker), "ngate")
    pgate = derived((gate & nwell).not_interacting(marker), "pgate")
    source_drain = diff - poly - marker
    nsd = derived(source_drain - nwell, "nsd")
    psd = derived(source_drain & nwell, "psd")
    emitter = derived(((diff & pplus & nwell) & marker) - poly, "emitter")
    base = derived(nwell.interacting(marker), "base")
    if gds.nplus is None:
        ptap = derived(tap - nwell, "ptap")
        ntap = derived(tap & nwell, "ntap")
    else:
        nplus = drawn(gds.nplus, "nplus")
        ptap = derived((tap & pplus) - nwell, "ptap")
        ntap = derived((tap & nplus) & nwell, "ntap")

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nmos"), {"SD": nsd, "G": ngate, "P": poly, "W": substrate})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pmos"), {"SD": psd, "G": pgate, "P": poly, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorBJT3Transistor("pnp"), {"E": emitter, "B": base, "C": substrate})

    # connectivity
    for layer in [nsd, psd, emitter, ptap, ntap, poly, contact, substrate, nwell, base] + conductors + vias:
        l2n.connect(layer)
    for layer in (nsd, psd, emitter, ptap, ntap, poly):
        l2n.connect(layer, contact)
    l2n.connect(contact, conductors[0])
    for index, via in enumerate(vias):
        l2n.connect(conductors[index], via)
        l2n.connect(via, conductors[index + 1])
    l2n.connect(substrate, ptap)
    l2n.connect(nwell, ntap)
    l2n.connect(base, ntap)
    for conductor, layers in zip(conductors, texts):
        for text in layers:
            l2n.connect(conductor, text)
    l2n.extract_netlist()

    # a gate or emitter that makes no device is a unit the checks would miss
    for entry in l2n.each_log_entry():
        if entry.severity in (db.Severity.Warning, db.Severity.Error):
            box = entry.geometry.bbox()
            raise CheckFailure(f"cell {target.name}: KLayout made no device of a shape at "
                               f"({box.center().x:.3f}, {box.center().y:.3f}) um: {entry.message}")

    circuits = list(l2n.netlist().each_circuit_top_down())
    if not circuits:
        raise KadriError(f"cell {target.name}: KLayout extracted no circuit")
    circuit = circuits[0]
    result = Extraction(cell=target.name, dbu=flat.dbu, stray_labels=stray, inner_labels=inner_labels)

    # port labels of every net
    text_layers = [text for layers in texts for text in layers]
    for net in circuit.each_net():
        labels = set()
        for text in text_layers:
            for item in l2n.texts_of_net(net, l2n.layer_index(text)).each():
                labels.add(item.string)
        if labels:
            result.names[net.cluster_id] = labels
            for label in labels:
                result.label_nets.setdefault(label, set()).add(net.cluster_id)

    # units
    for device in circuit.each_device():
        kind = device.device_class().name
        definitions = list(device.device_class().terminal_definitions())
        nets = {}
        defining = None
        for definition in definitions:
            net = device.net_for_terminal(definition.id())
            if net is None:
                raise KadriError(f"cell {target.name}: terminal {definition.name} of a {kind} unit "
                                 "is not connected")
            nets[definition.name] = net.cluster_id
            if definition.name == ("E" if kind == "pnp" else "G"):
                for reference in net.each_terminal():
                    if reference.device().id() == device.id() and reference.terminal_id() == definition.id():
                        shapes = l2n.shapes_of_terminal(reference)
                        region = db.Region()
                        for layer_index, shape_region in shapes.items():
                            if kind != "pnp" or l2n.layer_name(layer_index) == "emitter":
                                region += shape_region
                        defining = region
        if defining is None or defining.is_empty():
            raise KadriError(f"cell {target.name}: a {kind} unit has no gate or emitter shape")
        centre, area = _centroid(defining)
        result.units.append(Unit(kind, nets, centre, area, defining.bbox()))

    # a unit's own taps are those within the kit's reach of its marker
    units = plain_markers.sized(int(round(gds.bipolar_reach / flat.dbu)))
    result.taps = plain_taps - units
    result.device_taps = plain_taps & units
    result.diffusions = plain_diffusions
    return result


def _taps(active, pplus, nwell):
    """Taps of a kit with one active layer: p+ outside a well and n+ inside one."""
    return ((active & pplus) - nwell) + ((active - pplus) & nwell)


def _stray_labels(flat, target, gds):
    """Labels of the cell that sit on no shape of their own conductor, or on a layer that is no label layer."""
    stray = []
    label_layers = {pair: conductor for conductor, pairs in zip(gds.conductors, gds.texts) for pair in pairs}
    drawn = set(gds.conductors) | set(gds.vias) | {gds.diff, gds.tap, gds.poly, gds.contact}
    for index in flat.layer_indexes():
        info = flat.get_info(index)
        pair = (info.layer, info.datatype)
        texts = list(target.shapes(index).each(db.Shapes.STexts))
        if not texts:
            continue
        if pair in label_layers:
            metal = _copied(target.begin_shapes_rec(flat.layer(*label_layers[pair])))
        elif pair in drawn:
            metal = db.Region()
        else:
            continue
        for shape in texts:
            point = shape.text.trans.disp
            if metal.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty():
                where = f"({point.x * flat.dbu:.3f}, {point.y * flat.dbu:.3f}) um on {pair[0]}/{pair[1]}"
                stray.append((shape.text_string, where))
    return stray
