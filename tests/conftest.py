import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def _kit_ready():
    root = os.environ.get("PDK_ROOT")
    return bool(root) and (Path(root) / "sky130A").is_dir() and shutil.which("magic") is not None


@pytest.fixture
def sky130():
    if not _kit_ready():
        pytest.fail("the tests need PDK_ROOT with sky130A and magic on PATH")
    from kadri.kits import get_kit
    return get_kit("sky130")
