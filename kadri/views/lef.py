"""LEF abstract of a block, written by Magic's lef write from the built layout."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from kadri.errors import KadriError
from kadri.kits import pdk_root
from kadri.layout.magic import magic_command
from kadri.views import PORTS

# Magic's port class and use of each port
PORT_KINDS = {
    "INP": ("input", "analog"),
    "INN": ("input", "analog"),
    "OUT": ("output", "analog"),
    "IBIAS": ("input", "analog"),
    "VDD": ("inout", "power"),
    "VSS": ("inout", "ground"),
}

TIMEOUT = 300


def make(block, where, characterised=None):
    kit = where.kit
    gds = Path(where.layout)
    pins = drawn_pins(block, kit)
    box = check_labels(gds, block, kit, pins)
    text = run_lef_write(kit, gds, block, pins, box)
    check_abstract(text, block, kit, pins, box)
    header = (f"# {block} on {kit.name}: abstract written by kadri views with Magic's lef write "
              "from the built layout; rebuild it rather than edit it\n")
    return {Path(where.views) / f"{block}.lef": header + text}


def drawn_pins(block, kit):
    """Port -> (metal, Rect in um) of the pins of the layout drawn from the block's design file."""
    if block != "opamp2s":
        raise KadriError(f"no LEF abstract is made for block {block}")
    from kadri.blocks.opamp2s.design import load_design
    from kadri.blocks.opamp2s.layout import OpampLayout

    layout = OpampLayout(load_design(kit), kit)
    pins = {port: (layer, rect) for port, layer, rect in layout.block.pins}
    if sorted(pins) != sorted(PORTS):
        raise KadriError(f"the {block} layout has pins {', '.join(sorted(pins))}, not {', '.join(PORTS)}")
    return pins


def conductor(kit, metal):
    """Index of a routing metal (met1, met2 ...) in the kit's conductor list."""
    return int(metal.removeprefix("met")) - 1 + (1 if kit.layers.li else 0)


def check_labels(gds, block, kit, pins):
    """The GDS's bounding box in um, once every port label of its top cell is
    found at the centre of its pin on the pin's metal."""
    import klayout.db as kdb

    if not gds.is_file():
        raise KadriError(f"the {block} layout {gds} is missing; build it first (make all)")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise KadriError(f"the {block} layout {gds} cannot be read: {error}") from None
    top = layout.cell(block)
    if top is None:
        raise KadriError(f"the {block} layout {gds} has no cell {block}")

    # port labels of the top cell
    found = {}
    for index, (label, _) in enumerate(kit.gds.texts):
        layer = layout.find_layer(*label)
        if layer is None:
            continue
        for shape in top.shapes(layer).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((index, shape.dtext.x, shape.dtext.y))

    # each where the design file's layout puts its pin
    tolerance = layout.dbu / 2
    for port in PORTS:
        metal, rect = pins[port]
        places = found.get(port, [])
        if len(places) != 1:
            raise KadriError(f"the top cell of {gds} labels port {port} {len(places)} times, where once was expected")
        index, x, y = places[0]
        if index != conductor(kit, metal) or abs(x - rect.cx) > tolerance or abs(y - rect.cy) > tolerance:
            raise KadriError(f"port {port} of {gds} is labelled at ({x:.3f}, {y:.3f}) um on "
                             f"{kit.lef_metals[index]}, and the layout of the design file puts its pin at "
                             f"({rect.cx:.3f}, {rect.cy:.3f}) um on {kit.lef_metals[conductor(kit, metal)]}; "
                             "the GDS is out of date, so rebuild it")
    box = top.dbbox()
    return box.left, box.bottom, box.right, box.top


def lef_script(gds, lef, block, kit, pins, box):
    """Magic Tcl that reads the GDS, turns each port label into a port on its
    pin's area and writes the abstract."""
    lines = [f"gds read {{{gds}}}", f"load {block}"]
    for number, port in enumerate(PORTS, 1):
        metal, rect = pins[port]
        direction, use = PORT_KINDS[port]
        # The GDS labels are points, which Magic keeps as points. They are
        # given their pin's area, so that -pinonly makes exactly that area the pin.
        lines += [
            "select clear",
            f"box values {rect.x0:.3f}um {rect.y0:.3f}um {rect.x1:.3f}um {rect.y1:.3f}um",
            "erase labels",
            f"label {port} c {getattr(kit.layers, metal)}",
            f"port make {number}",
            f"port class {direction}",
            f"port use {use}",
        ]

    # Magic's own bounding box of the read GDS stands past the GDS's (by 5 nm on
    # sky130 and 0.1 um on ihp-sg13g2), so the macro is given the GDS's box.
    x0, y0, x1, y1 = box
    lines += [
        "select clear",
        f'property FIXED_BBOX "{x0:.3f}um {y0:.3f}um {x1:.3f}um {y1:.3f}um"',
        "select top cell",
    ]

    # -pinonly makes only the labelled areas pins and writes the rest of each
    # port's net as obstruction. -hide was not used because it leaves the port
    # wire next to each pin under neither. -nomaster leaves out wells and poly.
    lines.append(f"lef write {{{lef}}} -pinonly -nomaster")
    body = "\n".join(f"    {line}" for line in lines)
    return ("if {[catch {\n" + body + "\n} message]} {\n"
            '    puts stderr "kadri: magic failed: $message"\n'
            "    exit 3\n"
            "}\n"
            "quit -noprompt\n")


def run_lef_write(kit, gds, block, pins, box):
    if shutil.which("magic") is None:
        raise KadriError("magic is not on PATH")
    pdk_root()
    with tempfile.TemporaryDirectory(prefix="kadri-lef-") as work:
        work = Path(work)
        script = work / "lef.tcl"
        lef = work / f"{block}.lef"
        script.write_text(lef_script(gds.resolve(), lef, block, kit, pins, box))
        try:
            result = subprocess.run(magic_command(kit, script), cwd=work, capture_output=True, text=True,
                                    timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise KadriError(f"magic did not write the LEF of {block} within {TIMEOUT} s") from None
        if result.returncode != 0 or not lef.is_file() or lef.stat().st_size == 0:
            tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
            raise KadriError(f"magic failed to write the LEF of {block} (exit {result.returncode}):\n{tail}")
        return lef.read_text()


def check_abstract(text, block, kit, pins, box):
    """Magic reports some failures and goes on, so the abstract is read back:
    the six pins in port order, each one rectangle on its pin, an obstruction
    section and the GDS's size."""
    def fail(problem):
        raise KadriError(f"Magic's LEF of {block} on {kit.name} is not the abstract asked for: {problem}")

    if not re.search(rf"^MACRO {block}$", text, re.MULTILINE):
        fail(f"it holds no MACRO {block}")
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.MULTILINE)
    x0, y0, x1, y1 = box
    if not size or abs(float(size[1]) - (x1 - x0)) > 1e-3 or abs(float(size[2]) - (y1 - y0)) > 1e-3:
        fail(f"its SIZE is not the layout's {x1 - x0:.3f} by {y1 - y0:.3f} um")
    if not re.search(r"^\s*OBS$", text, re.MULTILINE):
        fail("it has no OBS section")

    written = re.findall(r"^\s*PIN (\S+)$(.*?)^\s*END \1$", text, re.MULTILINE | re.DOTALL)
    if [name for name, _ in written] != list(PORTS):
        fail(f"its pins are {' '.join(name for name, _ in written)}, not {' '.join(PORTS)}")
    for port, body in written:
        metal, rect = pins[port]
        layers = re.findall(r"LAYER (\S+) ;", body)
        rects = [tuple(float(value) for value in found)
                 for found in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
        expected = kit.lef_metals[conductor(kit, metal)]
        if layers != [expected] or len(rects) != 1 or any(
                abs(value - drawn) > 1e-3 for value, drawn in zip(rects[0], (rect.x0, rect.y0, rect.x1, rect.y1))):
            fail(f"pin {port} is {layers} {rects}, where its pin is one rectangle on {expected} at "
                 f"({rect.x0:.3f}, {rect.y0:.3f}, {rect.x1:.3f}, {rect.y1:.3f})")
