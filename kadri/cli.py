import argparse
import sys
import time
from pathlib import Path

from kadri.errors import KadriError

def _guard(value):
    if not value:
        raise KadriError("--no-guard is not supported: the guard ring is the body connection of the array")
    return True


def _add_common(parser):
    parser.add_argument("--kit", required=True, help="process kit, such as sky130")
    parser.add_argument("--dev", required=True, help="device, such as nfet_01v8")
    parser.add_argument("--l", type=float, default=1.0, help="gate length in um (default 1)")
    parser.add_argument("--dummies", type=int, default=2, help="dummy units at each row end (default 2)")
    parser.add_argument("--guard", action=argparse.BooleanOptionalAction, default=True,
                        help="guard ring round the array (default on)")
    parser.add_argument("--centroid", action="store_true", help="two-row common-centroid placement")
    parser.add_argument("--name", help="cell name (default: built from the parameters)")
    parser.add_argument("--out", default="build/gen", help="output folder (default build/gen)")


def build_parser():
    parser = argparse.ArgumentParser(prog="kadri", description="Matched analog primitives on open PDKs.")
    verbs = parser.add_subparsers(dest="verb", required=True)

    gen = verbs.add_parser("gen", help="draw a primitive: Magic script, schematic, placement report, GDS")
    kinds = gen.add_subparsers(dest="kind", required=True)

    pair = kinds.add_parser("pair", help="differential pair, devices A and B")
    _add_common(pair)
    pair.add_argument("--w", type=float, required=True, help="total width of each device in um")
    pair.add_argument("--fingers", type=int, help="fingers of each device (checked against --w)")
    pair.add_argument("--pattern", help="one-row pattern (default ABBA)")

    mirror = kinds.add_parser("mirror", help="ratioed mirror, devices A, B, C ... sharing gate and source")
    _add_common(mirror)
    mirror.add_argument("--ratio", required=True, help="unit ratio such as 1:1:4")
    mirror.add_argument("--w", type=float, help="width of one ratio step in um (default: one unit finger)")
    mirror.add_argument("--pattern", help="one-row pattern, when not --centroid")

    bjt = kinds.add_parser("bjt-array", help="bipolar array, emitters EA, EB ... sharing base and collector")
    bjt.add_argument("--kit", required=True, help="process kit, such as sky130")
    bjt.add_argument("--dev", required=True, help="bipolar device, such as pnp_05v5")
    bjt.add_argument("--ratio", required=True, help="unit ratio such as 1:8")
    bjt.add_argument("--dummies", type=int, default=1, help="rings of dummy units round the core (default 1)")
    bjt.add_argument("--name", help="cell name (default: built from the parameters)")
    bjt.add_argument("--out", default="build/gen", help="output folder (default build/gen)")

    check = verbs.add_parser("check", help="layout checks of a matched group: centroid, dummies, guard ring")
    check.add_argument("gds", help="GDS file")
    check.add_argument("--kit", default="sky130", help="process kit of the layout (default sky130)")
    check.add_argument("--cell", help="cell to judge (default: the only top cell)")
    check.add_argument("--dummies", type=int, default=1,
                       help="dummy units required at each row end (default 1)")
    check.add_argument("--only", help="comma-separated checks to run (default centroid,dummies,ring)")

    size = verbs.add_parser("size", help="size a block from its design equations and write designs/BLOCK_KIT.toml")
    size.add_argument("block", choices=["opamp2s"], help="block to size")
    size.add_argument("--kit", required=True, help="process kit, such as sky130")
    size.add_argument("--vdd", required=True, help="nominal supply in V, such as 1.8")
    size.add_argument("--cl", default="2p", help="load capacitance, such as 2p (default 2p)")
    size.add_argument("--out", help="design file (default designs/opamp2s_KIT.toml)")
    size.add_argument("--target", action="append", default=[], metavar="NAME=VALUE",
                      help="move one sizing target, such as gain_db=66 (repeatable)")
    size.add_argument("--wiring", metavar="FILE",
                      help="wiring capacitance that the loop model adds: the extracted netlist of the drawn op-amp, "
                           "or a .toml file whose [wiring] table gives it in fF")
    size.add_argument("--start", metavar="DESIGN",
                      help="refine this design file (the drawn one) instead of searching the tables")

    signoff = verbs.add_parser("signoff", help="build a block for one kit and hand over to signoff run")
    signoff.add_argument("block", choices=["opamp2s"], help="block to build and sign off")
    signoff.add_argument("--kit", required=True, help="process kit, such as sky130")
    signoff.add_argument("--jobs", type=int, help="cores for signoff (its -j; default all)")

    from kadri.sim import add_arguments as add_sim_arguments
    add_sim_arguments(verbs.add_parser("sim", help="op-amp benches at every corner and over mismatch samples"))

    study = verbs.add_parser("study", help="studies run outside sign-off")
    studies = study.add_subparsers(dest="study", required=True)
    from kadri.study.crossings import add_arguments as add_crossings_arguments
    add_crossings_arguments(studies.add_parser(
        "crossings", help="binding benches at the locked corners and every crossing, judged against the limits"))

    from kadri.views.build import add_arguments as add_views_arguments
    add_views_arguments(verbs.add_parser("views", help="symbol, LEF, Verilog-A model and datasheet of a block"))
    return parser


def _generate(args):
    from kadri.prims.mirror import mirror
    from kadri.prims.pair import pair

    if args.kind == "bjt-array":
        from kadri.prims.bjt_array import bjt_array
        cell = bjt_array(kit=args.kit, dev=args.dev, ratio=args.ratio, dummies=args.dummies, name=args.name)
        return _write(cell, args.out)
    _guard(args.guard)
    if args.kind == "pair":
        cell = pair(kit=args.kit, dev=args.dev, w=args.w, l=args.l, fingers=args.fingers, pattern=args.pattern,
                    dummies=args.dummies, centroid=args.centroid, name=args.name)
    else:
        cell = mirror(kit=args.kit, dev=args.dev, ratio=args.ratio, w=args.w, l=args.l, centroid=args.centroid,
                      pattern=args.pattern, dummies=args.dummies, name=args.name)
    return _write(cell, args.out)


def _write(cell, out):
    start = time.monotonic()
    written = cell.write(out)
    seconds = time.monotonic() - start
    for note in cell.notes:
        print(f"note: {note}")
    for path in written:
        print(f"wrote {path}")
    print(f"drew {cell.name} in {seconds:.1f} s")
    return 0


def _check(args):
    from kadri.checks.layout import CHECKS, run
    from kadri.kits import get_kit

    if args.dummies < 0:
        raise KadriError(f"--dummies must be 0 or more, not {args.dummies}")
    only = CHECKS if args.only is None else tuple(name.strip() for name in args.only.split(","))
    run(get_kit(args.kit), args.gds, cell=args.cell, required_dummies=args.dummies, only=only)
    return 0


def _targets(items):
    from kadri.blocks.opamp2s.design import spice_number
    from kadri.blocks.opamp2s.sizing import TARGETS

    targets = {}
    for item in items:
        name, _, value = item.partition("=")
        if name not in TARGETS or not value:
            raise KadriError(f"--target {item}: use NAME=VALUE with NAME one of {', '.join(TARGETS)}")
        targets[name] = spice_number(value, "", f"target {name}")
    return targets


def _size(args):
    from kadri.blocks.opamp2s.sizing import size
    from kadri.kits import get_kit

    kit = get_kit(args.kit)
    command = f"kadri size opamp2s --kit {args.kit} --vdd {args.vdd} --cl {args.cl}"
    command += "".join(f" --target {item}" for item in args.target)
    wiring = None
    if args.wiring:
        from kadri.blocks.opamp2s.wiring import load
        if Path(args.wiring).suffix != ".toml" and Path(args.wiring).is_file():
            from kadri.sim import check_kit
            check_kit(Path(args.wiring).read_text(errors="replace"), kit, args.wiring)
        wiring = load(args.wiring)
        command += f" --wiring {args.wiring}"
    first = None
    if args.start:
        from kadri.blocks.opamp2s.design import load_design
        first = load_design(kit, args.start)
        command += f" --start {args.start}"
    start = time.monotonic()
    size(kit, args.vdd, args.cl, command=command, out=args.out, targets=_targets(args.target), wiring=wiring,
         start=first)
    print(f"sized in {time.monotonic() - start:.1f} s")
    return 0


def _signoff(args):
    """Build, then run signoff with its own output and exit status."""
    import shutil
    import subprocess
    from pathlib import Path

    from kadri.blocks.opamp2s.build import build
    from kadri.kits import get_kit

    kit = get_kit(args.kit)
    config = Path("signoff") / f"{args.block}_{kit.short}.toml"
    if not config.is_file():
        raise KadriError(f"{config} is not there; run kadri from the project's root")
    if shutil.which("signoff") is None:
        raise KadriError("signoff is not on PATH")
    if args.jobs is not None and args.jobs < 1:
        raise KadriError(f"--jobs must be 1 or more, not {args.jobs}")
    if not kit.draws(args.block):
        print(f"kadri: the {kit.name} layout of {args.block} is not drawn yet, so {config} "
              "judges the schematic only", file=sys.stderr)
    for path in build(kit.name, "build"):
        print(f"wrote {path}", file=sys.stderr)
    sys.stderr.flush()
    command = ["signoff", "run", str(config)]
    if args.jobs:
        command += ["-j", str(args.jobs)]
    return subprocess.run(command).returncode


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.verb == "gen":
            return _generate(args)
        if args.verb == "check":
            return _check(args)
        if args.verb == "size":
            return _size(args)
        if args.verb == "signoff":
            return _signoff(args)
        if args.verb == "sim":
            from kadri.sim import main as simulate
            return simulate(args)
        if args.verb == "views":
            from kadri.views.build import main as views
            return views(args)
        if args.verb == "study":
            from kadri.study.crossings import main as crossings
            return crossings(args)
        raise KadriError(f"unknown verb {args.verb}")
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
