import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# kit name and its folder under PDK_ROOT
FOLDERS = {"sky130": "sky130A", "ihp-sg13g2": "ihp-sg13g2"}


def _ready(name):
    root = os.environ.get("PDK_ROOT")
    folder = FOLDERS[name]
    if not (root and (Path(root) / folder).is_dir() and shutil.which("magic")):
        pytest.fail(f"the tests need PDK_ROOT with {folder} and magic on PATH")
    from kadri.kits import get_kit
    return get_kit(name)


@pytest.fixture
def sky130():
    return _ready("sky130")


@pytest.fixture
def sg13g2():
    return _ready("ihp-sg13g2")


# The sky130 case keeps the bare test id it had before the second kit came in,
# so ids in notes and scripts still name it.
@pytest.fixture(params=[pytest.param("sky130", id=pytest.HIDDEN_PARAM), "ihp-sg13g2"])
def kit_name(request):
    return request.param


@pytest.fixture
def kit(kit_name):
    return _ready(kit_name)


def _extracted(short):
    """The netlist that signoff extracts from the built op-amp layout of one kit.
    Both kits extract to one path, so each is copied aside at once."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / "opamp2s" / short / "opamp2s.gds").is_file():
        pytest.fail(f"the {short} op-amp layout is not built; run make all first")
    result = subprocess.run(["signoff", "extract", f"signoff/opamp2s_{short}.toml"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    kept = ROOT / "build" / "extracted" / f"opamp2s_{short}.spice"
    shutil.copyfile(ROOT / "build" / "extracted" / "opamp2s.spice", kept)
    return kept


@pytest.fixture(scope="session")
def sky130_extracted():
    return _extracted("sky130")


@pytest.fixture(scope="session")
def sg13g2_extracted():
    return _extracted("sg13g2")


class AtEveryCorner:
    """The committed design of one kit at its operating point at every corner and crossing.

    The operating points do not depend on the wiring, so predictions with and without the
    wiring a design carries come from the same runs."""

    def __init__(self, kit_name, folder):
        import copy

        from kadri.blocks.opamp2s.design import load_design
        from kadri.blocks.opamp2s.sizing import Sizer
        from kadri.kits import get_kit

        self.kit = get_kit(kit_name)
        self.design = load_design(self.kit)
        self.folder = folder
        sizer = Sizer(self.kit, self.design.vdd, 2e-12, folder / "size", log=lambda text: None)
        self.sigmas = {corner.name: sizer.sigma_units(self.design, corner.name) for corner in sizer.corners}
        self.ops = dict(zip((corner.name for corner in sizer.corners),
                            sizer.operating_points(self.design, sizer.corners, "verify")))
        self._copy = copy

    def predicted(self, wiring=True):
        """Predicted figures per corner, with the design's own wiring or with none."""
        from kadri.blocks.opamp2s import analysis

        design = self.design if wiring else self._copy.deepcopy(self.design)
        if not wiring:
            design.wiring = {}
        predictions = {}
        for name, op in self.ops.items():
            moved = self._copy.copy(op)
            moved.design = design
            predictions[name] = analysis.predict(moved, self.sigmas[name])
        return predictions


_AT_EVERY_CORNER = {}


@pytest.fixture(scope="session")
def at_every_corner(tmp_path_factory):
    """at_every_corner(kit name): the committed design of that kit at every corner, made once a session."""
    def get(kit_name):
        if kit_name not in _AT_EVERY_CORNER:
            _AT_EVERY_CORNER[kit_name] = AtEveryCorner(kit_name, tmp_path_factory.mktemp(f"corners_{kit_name}"))
        return _AT_EVERY_CORNER[kit_name]
    return get
