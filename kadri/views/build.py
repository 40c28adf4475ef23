"""kadri views: write the hand-over views of a block for one kit or every kit."""

import os
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from kadri.errors import KadriError
from kadri.views import BLOCKS, VIEWS


@dataclass
class Places:
    """Where a kit's views are read from and written to."""
    kit: object
    committed: Path      # views/BLOCK/KIT in the project, where the model's parameters are kept
    views: Path          # where the symbol, LEF and model are written
    doc: Path            # the datasheet and its plots
    build: Path          # compiled model and scratch, never committed
    layout: Path         # the built GDS
    signoff: Path        # signoff's output folder of the block's configuration
    runs: Path           # characterisation and mismatch runs


def places(block, kit, out="views", doc="doc", build="build"):
    return Places(kit=kit,
                  committed=Path("views") / block / kit.short,
                  views=Path(out) / block / kit.short,
                  doc=Path(doc),
                  build=Path(build) / "views" / block / kit.short,
                  layout=Path(build) / block / kit.short / f"{block}.gds",
                  signoff=Path(build) / "signoff" / f"{block}_{kit.short}",
                  runs=Path(build) / "characterise" / f"{block}_{kit.short}")


def view_command(block, kit):
    return f"kadri views {block} --kit {kit.name}"


def _makers():
    from kadri.views import datasheet, lef, symbol, veriloga
    return {"symbol": symbol.make, "lef": lef.make, "veriloga": veriloga.make, "datasheet": datasheet.make}


def kits_of(block, name=None):
    from kadri.kits import KNOWN, get_kit

    if name is not None:
        kit = get_kit(name)
        if not kit.draws(block):
            raise KadriError(f"the {block} layout is not drawn on kit {kit.name}, so it has no views")
        return [kit]
    kits = [get_kit(known) for known in KNOWN]
    return [kit for kit in kits if kit.draws(block)]


def make_views(block, kit, only=VIEWS, out="views", doc="doc", build="build"):
    """Every asked view of one kit, as {path: content}; nothing is written here."""
    from kadri.views.characterise import characterise

    where = places(block, kit, out, doc, build)
    makers = _makers()
    files = {}

    # the datasheet characterises the block afresh, and the model then takes its parameters
    characterised = None
    if "datasheet" in only:
        from kadri.views.datasheet import offset_corner, read_signoff
        signoff = read_signoff(where.signoff, Path("signoff") / f"{block}_{kit.short}.toml")
        characterised = characterise(block, where, offset_corner(signoff))
        characterised.signoff = signoff
        files.update(characterised.files)
    for view in only:
        files.update(makers[view](block, where, characterised))
    return files


def write_files(files):
    """Write every file or none: each goes to a temporary name beside its place first."""
    # mkstemp makes its files readable by the owner alone; views take the usual mode
    mask = os.umask(0)
    os.umask(mask)
    staged = []
    try:
        for path, content in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, name = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
            staged.append((Path(name), path))
            with open(handle, "wb") as stream:
                stream.write(content.encode() if isinstance(content, str) else content)
            os.chmod(name, 0o666 & ~mask)
    except BaseException:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, path in staged:
        shutil.move(temporary, path)
    return [path for _, path in staged]


def parse_only(text):
    if text is None:
        return VIEWS
    asked = [item.strip() for item in text.split(",")]
    unknown = [item for item in asked if item not in VIEWS]
    if unknown or not all(asked):
        raise KadriError(f"--only {text}: the views are {', '.join(VIEWS)}")
    return tuple(view for view in VIEWS if view in asked)


def add_arguments(parser):
    parser.add_argument("block", help=f"block ({', '.join(BLOCKS)})")
    parser.add_argument("--kit", help="process kit (default: every kit the block is drawn on)")
    parser.add_argument("--only", help=f"comma-separated views (default all: {','.join(VIEWS)})")
    parser.add_argument("--out", default="views", help="folder of the symbol, LEF and model (default views)")
    parser.add_argument("--doc", default="doc", help="folder of the datasheet and its plots (default doc)")
    parser.add_argument("--build", default="build",
                        help="build folder that holds the layout and signoff's output (default build)")


def main(args):
    if args.block not in BLOCKS:
        raise KadriError(f"unknown block '{args.block}' (blocks: {', '.join(BLOCKS)})")
    only = parse_only(args.only)
    kits = kits_of(args.block, args.kit)

    # every view of every kit is made before any is written
    start = time.monotonic()
    files = {}
    for kit in kits:
        begun = time.monotonic()
        files.update(make_views(args.block, kit, only, args.out, args.doc, args.build))
        print(f"{kit.name}: made {', '.join(only)} in {time.monotonic() - begun:.1f} s", file=sys.stderr)
    for path in write_files(files):
        print(f"wrote {path}")
    print(f"views of {args.block} in {time.monotonic() - start:.1f} s")
    return 0
