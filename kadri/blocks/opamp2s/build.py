import argparse
import sys
from pathlib import Path

from kadri.blocks.opamp2s.benches import write_benches
from kadri.blocks.opamp2s.design import load_design
from kadri.blocks.opamp2s.netlist import render_netlist
from kadri.errors import KadriError
from kadri.kits import get_kit


def build(kit_name, out):
    """Schematic netlist and benches of the op-amp from its design file."""
    kit = get_kit(kit_name)
    design = load_design(kit)
    netlist = Path(out) / "opamp2s" / kit.short / "opamp2s.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(render_netlist(design, kit))
    benches = write_benches(Path(out) / "benches" / f"opamp2s_{kit.short}", vcm=design.vcm, cl=design.cl,
                            ibias=design.ibias)
    return [netlist, *benches]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadri.blocks.opamp2s.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        for path in build(args.kit, args.out):
            print(f"wrote {path}")
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
