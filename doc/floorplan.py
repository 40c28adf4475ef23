"""Plot of the op-amp's floorplan from its GDS, drawn with KLayout.

    build/venv/bin/python doc/floorplan.py build/opamp2s/sky130/opamp2s.gds doc/opamp2s_sky130_floorplan.png
    build/venv/bin/python doc/floorplan.py build/opamp2s/sg13g2/opamp2s.gds doc/opamp2s_sg13g2_floorplan.png
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layers shown per kit, bottom first: (layer, datatype, colour, name); the
# last two of each are drawn hatched over the rest
LAYERS = {
    "sky130": [
        (64, 20, 0x9fd09f, "nwell"),
        (65, 20, 0x4fa34f, "diff"),
        (65, 44, 0x8a6d3b, "tap"),
        (66, 20, 0xd04040, "poly"),
        (68, 20, 0x6060ff, "met1"),
        (69, 20, 0xd060d0, "met2"),
        (70, 20, 0x40b0b0, "met3"),
        (89, 44, 0xe0a000, "capm"),
        (71, 20, 0xa0a0a0, "met4"),
    ],
    "ihp-sg13g2": [
        (31, 0, 0x9fd09f, "NWell"),
        (1, 0, 0x4fa34f, "Activ"),
        (5, 0, 0xd04040, "GatPoly"),
        (8, 0, 0x6060ff, "Metal1"),
        (10, 0, 0xd060d0, "Metal2"),
        (30, 0, 0x40b0b0, "Metal3"),
        (67, 0, 0xc0c080, "Metal5"),
        (36, 0, 0xe0a000, "MIM"),
        (50, 0, 0xa0a0a0, "Metal4"),
    ],
}


def kit_of(layout):
    """sky130 draws its met1 on 68/20, ihp-sg13g2 its Metal1 on 8/0."""
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}
    if (68, 20) in present:
        return "sky130"
    if (8, 0) in present:
        return "ihp-sg13g2"
    raise SystemExit("floorplan: the GDS holds the first metal of no known kit")


def plot(gds, png, width=900):
    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"floorplan: {gds} is not there")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"floorplan: {gds} has {len(tops)} top cells")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "6")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    layers = LAYERS[kit_of(layout)]
    for order, (layer, datatype, colour, name) in enumerate(layers):
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        hatched = order >= len(layers) - 2
        props.dither_pattern = 5 if hatched else 1
        props.transparent = hatched
        view.insert_layer(view.end_layers(), props)
    box = tops[0].dbbox()
    view.zoom_box(box.enlarged(2, 2))
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a GDS floorplan")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    print(f"wrote {plot(args.gds, args.png, args.width)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
