"""A kept reference corner must move the bench's reference, as signoff writes it."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

CONFIG = """include = "signoff/opamp2s_{short}.limits.toml"

[library]
cells = ["opamp2s"]
schematic = "build/opamp2s/{short}/opamp2s.spice"

[[corner]]
name = "tt_ref_high"
process = "tt"
vdd = {vdd}
temp = 27
params = {{ibias = 6e-6}}

[[bench]]
name = "dc"
deck = "build/benches/opamp2s_{short}/dc.sp"
"""

LINE = re.compile(r"^dc (\S+): idd_ua=([-+0-9.eE]+)", re.M)


def supply_current(config, corner):
    process = subprocess.run(["signoff", "sim", str(config), "dc", "--corner", corner, "--schematic",
                              "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    # A row that misses ends signoff sim with 1 (ihp-sg13g2 draws 122.8 uA at 6 uA
    # today); the figure is still printed, and is all this test reads.
    assert process.returncode in (0, 1), process.stdout + process.stderr
    found = dict(LINE.findall(process.stdout))
    assert corner in found, process.stdout
    return float(found[corner])


@pytest.mark.parametrize("short, vdd", [("sky130", 1.8), ("sg13g2", 1.2)])
def test_a_corner_at_6_ua_moves_the_supply_current_by_18_to_20_percent(short, vdd, tmp_path):
    for path in (f"build/opamp2s/{short}/opamp2s.spice", f"build/benches/opamp2s_{short}/dc.sp"):
        assert (ROOT / path).is_file(), f"{path} is not built; run make first"
    config = tmp_path / f"reference_{short}.toml"
    config.write_text(CONFIG.format(short=short, vdd=vdd))
    moved = supply_current(config, "tt_ref_high")
    base = supply_current(config, "tt")
    assert 1.18 <= moved / base <= 1.20, (moved, base)
