import importlib
import os
from pathlib import Path

from kadri.errors import KadriError

# kit name -> (folder under PDK_ROOT, module)
KNOWN = {
    "sky130": ("sky130A", "kadri.kits.sky130"),
    "ihp-sg13g2": ("ihp-sg13g2", "kadri.kits.sg13g2"),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KadriError("PDK_ROOT is not set; point it at the folder that holds the process kits")
    if not Path(root).is_dir():
        raise KadriError(f"PDK_ROOT {root} is not a folder")
    return Path(root)


def installed_kits():
    root = pdk_root()
    return [name for name, (folder, _) in KNOWN.items() if (root / folder).is_dir()]


def get_kit(name):
    installed = installed_kits()
    if name not in installed:
        listed = ", ".join(installed) if installed else "none"
        raise KadriError(f"kit '{name}' is not installed under {pdk_root()} (installed kits: {listed})")
    folder, module = KNOWN[name]
    return importlib.import_module(module).KIT


def magicrc(kit):
    path = pdk_root() / kit.magicrc
    if not path.is_file():
        raise KadriError(f"Magic rc file {path} of kit {kit.name} is missing")
    return path
