import math
from dataclasses import dataclass, field


@dataclass(frozen=True)
class UnitShape:
    """Where the kit generator puts the parts of a one-finger device.

    Offsets are taken from the lower-left corner of the drawn diffusion, for
    a device with its gate contact on top (topc 1, botc 0).
    """
    bbox_dx: float          # diffusion left edge minus cell box left edge
    bbox_dy: float          # diffusion bottom minus cell box bottom
    top_above_diff: float   # cell box top minus diffusion top
    right_of_diff: float    # cell box right minus diffusion right
    sd_width: float         # source and drain met1 strips
    sd_inset: float         # strip left edge inside the diffusion edge
    gate_inset: float       # gate met1 strip ends inside the diffusion edges
    gate_min_width: float   # short gates get a wider contact strip, centred on the gate
    gate_y0: float          # gate met1 strip, above the diffusion top
    gate_y1: float
    sd_extension: float     # diffusion beyond the gate on each side
    sd_end: float = 0.0     # source and drain strips stop this far inside the diffusion ends


@dataclass(frozen=True)
class Device:
    name: str               # short name used on the command line
    model: str              # kit model name in netlists
    generator: str          # Magic gencell name
    polarity: str           # "n" or "p"
    rail: str               # body and guard ring net
    shape: UnitShape


@dataclass(frozen=True)
class Rules:
    """Spacings the placer needs, in um."""
    grid: float
    diff_space: float
    met1_space: float
    met2_space: float
    met3_space: float
    via1_size: float        # Magic via1 area (cut plus met1 and met2 surround)
    via1_pad: float         # met1 length round a via1 on a narrow strip
    via2_size: float
    strap_width: float      # met2 vertical wires
    track_width: float      # met3 horizontal wires
    gate_line_width: float  # met1 gate lines
    gate_line_gap: float    # gate line to the gate contact strips
    ring_width: float
    ring_cut_width: float   # licon band inside the ring
    ring_mcon_width: float
    well_enclosure: float   # n-well around n-taps
    ptap_contact_pitch: float   # contact pieces along a substrate ring
    ntap_contact_pitch: float   # contact pieces along an n-well ring


@dataclass(frozen=True)
class Layers:
    """Magic type names painted by the placer."""
    ptap: str
    ptap_contact: str
    ntap: str
    ntap_contact: str
    nwell: str
    li: str
    mcon: str
    met1: str
    via1: str
    met2: str
    via2: str
    met3: str
    via3: str = None
    met4: str = None
    via4: str = None
    met5: str = None
    via5: str = None
    met6: str = None


@dataclass(frozen=True)
class Bipolar:
    """A bipolar unit that the kit generator draws as one fixed cell.

    Offsets are in um from the lower-left corner of the unit box, the outer
    edge of the unit's collector ring or of the generator's own cell box.
    The tie layer is local interconnect, or the first metal on a kit without it.
    """
    name: str
    model: str
    generator: str
    polarity: str           # "pnp" or "npn"
    rail: str               # collector, the substrate for a vertical pnp
    pitch: tuple            # x and y step at which units abut, sharing their collector rings
    box: tuple              # x and y size of the unit box
    emitter_area: float     # um2 of one unit
    emitter_metal: tuple    # met1 pad over the emitter (x0, y0, x1, y1)
    base_band: tuple        # bottom side of the base ring, which we cover in met1
    base_ring: tuple        # base ring on the tie layer, outer edge
    collector_ring: tuple   # collector ring on the tie layer, outer edge
    collector_width: float  # width of the collector ring on the tie layer
    emitter_tracks: tuple   # met3 track centres above the unit origin, one per device
    anchor: tuple = (0.0, 0.0)      # where Magic places the lower-left corner of the generator's cell box
    options: dict = field(default_factory=dict)     # generator parameters
    emitter_perimeter: float = None # um; given where the model takes the emitter's a and p
    dummies_on_base: bool = False   # dummies short emitter to base on the base net, not all to the collector


@dataclass(frozen=True)
class GdsLayers:
    """GDS (layer, datatype) pairs that the layout checks read."""
    diff: tuple
    tap: tuple
    poly: tuple
    nwell: tuple
    nplus: tuple
    pplus: tuple
    bipolar: tuple          # marker of a bipolar device
    contact: tuple          # diffusion and poly up to the first conductor
    conductors: tuple       # from the first conductor up
    vias: tuple             # vias[i] joins conductors[i] and conductors[i + 1]
    texts: tuple            # label datatypes of each conductor, in the same order
    bipolar_reach: float    # um; taps this close to a bipolar marker belong to its unit


@dataclass(frozen=True)
class Corner:
    name: str
    process: str            # tt ss ff sf fs
    vdd: float
    temp: float
    res: str = None         # passive corner in the kit's own words, None for typical
    cap: str = None
    params: tuple = ()      # (name, value) pairs written as .param lines after the bench, as signoff does


@dataclass(frozen=True)
class Passives:
    """The kit's MIM capacitor and poly resistor, as the op-amp uses them."""
    cap: str                # model of the MIM capacitor
    cap_density: float      # fF per um2, for a first plate size
    cap_max_side: float     # largest plate side in um
    res: str                # model of the poly resistor
    res_width: float        # um
    res_sheet: float        # ohm per square, for a first length
    cap_high: float         # capacitance of the high corner against typical


@dataclass(frozen=True)
class PassiveShapes:
    """Where the kit's generators put the terminals of the MIM plate and the
    poly resistor, relative to the generated cell's origin.

    Every box is four (k, c) pairs, x0 y0 x1 y1, each coordinate k * h + c
    with h half the plate side of a MIM (centred on its origin) or half the
    length of a resistor (which runs up the y axis).
    """
    cap_generator: str
    res_generator: str
    cap_bottom: tuple       # bottom plate, on the lower metal
    cap_top: tuple          # top plate contact, on the upper metal
    cap_bottom_tap: tuple   # bottom plate brought up to the upper metal
    res_head: tuple         # upper terminal on the first metal; the lower one is its mirror image
    res_extent: tuple       # everything the generator draws, its tap ring included
    cap_top_layer: str = "met4"     # routing metals (Routing names) of the two plates' terminals
    cap_bottom_layer: str = "met3"
    cap_options: dict = field(default_factory=dict)     # more generator parameters
    res_options: dict = field(default_factory=dict)
    res_marks: tuple = ()   # ((layer, datatype), box) that Magic leaves out of the resistor cell's GDS


@dataclass(frozen=True)
class WiringCaps:
    """Wire capacitance per metal, in aF/um2 (area) and aF/um (perimeter) to
    the substrate, and in aF/um2 from an upper metal to a lower one where it
    lies over it, in the Routing names."""
    area: dict
    perimeter: dict
    overlap: dict           # (upper, lower) -> aF/um2
    sidewall: dict = field(default_factory=dict)    # metal -> (aF, um offset): aF/um is aF / (separation + offset)


@dataclass(frozen=True)
class Routing:
    """Metals and vias of the block routing, from the first metal up.

    vias: Magic's drawn area (a square side, um) of each via; pads: the
    (width, height) of each metal's pad round a via stack, um; wire: the
    width of a route on the fourth metal and above.
    """
    metals: tuple
    vias: dict
    pads: dict
    wire: float


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    magicrc: str            # relative to PDK_ROOT
    lmin: float
    unit_width: float       # every finger of every matched device has this width
    devices: dict = field(default_factory=dict)
    rules: Rules = None
    layers: Layers = None
    bipolars: dict = field(default_factory=dict)
    gds: GdsLayers = None
    short: str = None               # in file names: designs/opamp2s_SHORT.toml
    layout_built: bool = True
    vdd_range: tuple = None         # lowest nominal supply, highest rated supply of the core devices, V
    corners: tuple = ()             # the locked sign-off corners
    passives: Passives = None
    passive_shapes: PassiveShapes = None
    routing: Routing = None
    wiring_caps: WiringCaps = None  # for a wiring estimate from a floorplan
    spice: object = None            # model set-up and instance lines for ngspice
    grid: float = 0.005             # manufacturing grid, um, where no layout rules are given yet
    unit_options: dict = field(default_factory=dict)    # more generator parameters of every unit
    block_layouts: tuple = ("opamp2s",)                 # blocks whose layout is drawn on this kit
    bias_rows: int = 2      # rows of the op-amp's bias mirror, 2 or 4, each pair point-symmetric
    lef_metals: tuple = ()  # LEF names of gds.conductors, in the same order, as Magic's lef write gives them

    def require_layout(self):
        from kadri.errors import KadriError
        if not self.layout_built:
            raise KadriError(f"the layout half of kit '{self.name}' is not built yet")

    def draws(self, block):
        """True where the block's layout is drawn on this kit, not only its schematic."""
        return self.layout_built and block in self.block_layouts

    def passive_box(self, name, size):
        """One box of the passive shapes for a plate side or resistor length, in um."""
        half = size / 2
        values = [k * half + c for k, c in getattr(self.passive_shapes, name)]
        return tuple(round(value, 4) for value in values)

    def corner(self, name):
        from kadri.errors import KadriError
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise KadriError(f"kit {self.name} has no corner '{name}' (corners: {known})")

    def device(self, name):
        from kadri.errors import KadriError
        for device in self.devices.values():
            if name in (device.name, device.model):
                return device
        known = ", ".join(sorted(self.devices))
        raise KadriError(f"kit {self.name} has no device '{name}' (devices: {known})")

    def bipolar(self, name):
        from kadri.errors import KadriError
        for device in self.bipolars.values():
            if name in (device.name, device.model):
                return device
        known = ", ".join(sorted(self.bipolars)) or "none"
        raise KadriError(f"kit {self.name} has no bipolar device '{name}' (bipolar devices: {known})")

    def check_length(self, length):
        from kadri.errors import KadriError
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
            raise KadriError(f"length {length!r} is not a number of um")
        if not length >= self.lmin:
            raise KadriError(f"length {length} um is under the {self.name} minimum of {self.lmin} um")
        grid = self.rules.grid if self.rules else self.grid
        if abs(round(length / grid) * grid - length) > 1e-9:
            raise KadriError(f"length {length} um is off the {grid} um grid")

    def fingers_for(self, width):
        """Number of unit fingers that make up a device of this total width."""
        from kadri.errors import KadriError
        if not isinstance(width, (int, float)) or not math.isfinite(width):
            raise KadriError(f"width {width!r} is not a number of um")
        count = width / self.unit_width
        if round(count) < 1 or abs(count - round(count)) > 1e-6:
            raise KadriError(
                f"width {width} um is not a whole multiple of the {self.name} unit finger width "
                f"of {self.unit_width} um")
        return int(round(count))
