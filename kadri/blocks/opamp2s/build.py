import argparse
import sys
from pathlib import Path

from kadri.blocks.opamp2s.benches import write_benches
from kadri.blocks.opamp2s.design import load_design
from kadri.blocks.opamp2s.layout import OpampLayout
from kadri.blocks.opamp2s.netlist import render_netlist
from kadri.errors import KadriError
from kadri.kits import get_kit


def build(kit_name, out, design_file=None):
    """Schematic netlist and benches of the op-amp from its design file, and
    its layout where the block is drawn on the kit; the layout and the
    netlist come from the same design object."""
    kit = get_kit(kit_name)
    design = load_design(kit, design_file)
    folder = Path(out) / "opamp2s" / kit.short
    if kit.draws("opamp2s"):
        written = OpampLayout(design, kit).write(folder)
    else:
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "opamp2s.spice"
        netlist.write_text(render_netlist(design, kit))
        written = [netlist]
    benches = write_benches(Path(out) / "benches" / f"opamp2s_{kit.short}", vcm=design.vcm, cl=design.cl,
                            ibias=design.ibias)
    return [*written, *benches]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadri.blocks.opamp2s.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    parser.add_argument("--design", help="design file (default designs/opamp2s_KIT.toml)")
    args = parser.parse_args(argv)
    try:
        for path in build(args.kit, args.out, args.design):
            print(f"wrote {path}")
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
