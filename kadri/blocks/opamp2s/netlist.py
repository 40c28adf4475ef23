from kadri.blocks.opamp2s.design import TOPOLOGY
from kadri.spice.render import render


def diffusion(kit, polarity):
    """Area and perimeter of the source or drain of one drawn unit, where the op-amp is drawn on the kit."""
    device = next(device for device in kit.devices.values() if device.polarity == polarity)
    if not kit.draws("opamp2s") or device.shape is None:
        return None
    # The ihp-sg13g2 models work out the junctions themselves when none are
    # given, from a 0.34 um extension (z1), which is the one drawn.
    if kit.spice.scale:
        return None
    extension = device.shape.sd_extension
    return kit.unit_width * extension, 2 * (kit.unit_width + extension)


def unit_path(name, index=1):
    """Instance path of one unit finger inside the op-amp."""
    return f"x{name}_{index}"


def render_netlist(design, kit, name="opamp2s", source=None):
    spice = kit.spice

    def mos(device, drain, gate, source_node, body):
        entry = design.devices[device]
        polarity = TOPOLOGY[device][1]
        return "\n".join(spice.mos(f"{device}_{index}", polarity, drain, gate, source_node, body,
                                   kit.unit_width, entry.length, diffusion=diffusion(kit, polarity))
                         for index in range(1, entry.fingers + 1))

    def cap(device, top, bottom):
        return "\n".join(spice.cap(f"{device}_{index}", top, bottom, design.cc_side, design.cc_side)
                         for index in range(1, design.cc_plates + 1))

    def res(device, first, second, body):
        return spice.res(device, first, second, body, design.rz_width, design.rz_length)

    return render("blocks/opamp2s.spice.j2", name=name, kit=kit.name, mos=mos, cap=cap, res=res,
                  source=source or f"designs/opamp2s_{kit.short}.toml")
