import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kadri.views import PORTS
from kadri.views.build import places
from kadri.views.symbol import make, symbol_text

ROOT = Path(__file__).resolve().parent.parent


def subckt_ports(kit):
    """Port order of the op-amp's built schematic netlist."""
    netlist = ROOT / "build" / "opamp2s" / kit.short / "opamp2s.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is not built; run make all first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", "opamp2s"]:
            return words[2:]
    pytest.fail(f"{netlist} has no .subckt opamp2s line")


def symbol_pins(text):
    """(name, x, y) of every pin box, in file order."""
    pins = []
    for line in text.splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if found:
            x0, y0, x1, y1 = (float(value) for value in found.groups()[:4])
            pins.append((found[5], (x0 + x1) / 2, (y0 + y1) / 2))
    return pins


def symbol_texts(text):
    return {found[1]: (float(found[2]), float(found[3]))
            for found in re.finditer(r"^T \{(.*?)\} (\S+) (\S+) ", text, re.MULTILINE)}


def xschem_nets(symbol, folder):
    """Pin names in the order of the nets on the instance line that xschem
    netlists for a schematic holding the symbol once, each pin on a net
    named after it."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise AssertionError("xschem is not on PATH, so the symbol cannot be netlisted")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "opamp2s.sym").write_text(symbol)

    # one instance, an iopin on every pin
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {opamp2s.sym} 0 0 0 0 {name=x1}"]
    for index, (name, x, y) in enumerate(symbol_pins(symbol), 1):
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab=n_{name}}}")
    (folder / "bench.sch").write_text("\n".join(lines) + "\n")

    # xschem's own pin symbols and ours, nothing from HOME
    rcfile = folder / "xschemrc"
    rcfile.write_text(f'set XSCHEM_LIBRARY_PATH "{folder}:$XSCHEM_SHAREDIR/xschem_library/devices"\n')
    home = folder / "home"
    home.mkdir(exist_ok=True)
    out = folder / "out"
    out.mkdir(exist_ok=True)
    env = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    env["HOME"] = str(home)
    result = subprocess.run([xschem, "-x", "-q", "-r", "-n", "-s", "--rcfile", str(rcfile), "-o", str(out),
                             "-N", "bench.spice", "bench.sch"], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (out / "bench.spice").read_text()

    calls = [line.split() for line in netlist.splitlines() if line.split()[:1] == ["x1"]]
    assert len(calls) == 1, netlist
    assert calls[0][-1] == "opamp2s", netlist
    assert ".subckt opamp2s" not in netlist.lower(), "xschem wrote a .subckt of its own"
    return [net.removeprefix("n_") for net in calls[0][1:-1]]


def test_symbol_netlists_the_subcircuit_ports_in_order(tmp_path, kit):
    ports = subckt_ports(kit)
    assert ports == list(PORTS)
    (path, text), = make("opamp2s", places("opamp2s", kit)).items()
    assert xschem_nets(text, tmp_path) == ports


def test_symbol_with_two_pins_swapped_fails_the_comparison(tmp_path, kit):
    ports = subckt_ports(kit)
    text = symbol_text("opamp2s")
    # Deliberate test bug: INP and INN trade names, so the inputs are netlisted crossed.
    swapped = (text.replace("{name=INP ", "{name=SWAP ").replace("{name=INN ", "{name=INP ")
               .replace("{name=SWAP ", "{name=INN "))
    assert swapped != text
    nets = xschem_nets(swapped, tmp_path)
    assert nets != ports
    assert nets[:2] == ["INN", "INP"]


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(AssertionError, match="xschem is not on PATH"):
        xschem_nets(symbol_text("opamp2s"), tmp_path)


def test_symbol_is_written_under_each_kit_views_folder_alike(kit):
    files = make("opamp2s", places("opamp2s", kit))
    assert list(files) == [Path("views") / "opamp2s" / kit.short / "opamp2s.sym"]
    assert list(files.values()) == [symbol_text("opamp2s")]


def test_symbol_says_it_is_generated_and_is_a_subcircuit():
    text = symbol_text("opamp2s")
    assert text.startswith("# ") and "kadri views" in text.splitlines()[0]
    assert text.splitlines()[1].startswith("v {xschem version=")
    properties = re.search(r"^K \{(.*?)\}$", text, re.MULTILINE | re.DOTALL)[1]
    assert "type=subcircuit" in properties
    assert 'format="@name @pinlist opamp2s"' in properties


def test_pins_are_drawn_round_the_triangle():
    text = symbol_text("opamp2s")
    pins = {name: (x, y) for name, x, y in symbol_pins(text)}
    assert list(pins) == list(PORTS)
    left = min(x for x, _ in pins.values())
    assert pins["INP"][0] == pins["INN"][0] == pins["IBIAS"][0] == left
    assert pins["OUT"][0] == max(x for x, _ in pins.values())
    # xschem's y runs down
    assert pins["VDD"][1] == min(y for _, y in pins.values())
    assert pins["VSS"][1] == max(y for _, y in pins.values())
    assert pins["IBIAS"][1] > max(pins["INP"][1], pins["INN"][1])


def test_inputs_are_marked_plus_and_minus():
    text = symbol_text("opamp2s")
    pins = {name: (x, y) for name, x, y in symbol_pins(text)}
    marks = symbol_texts(text)

    def distance(mark, pin):
        return abs(marks[mark][1] - pins[pin][1])

    assert distance("+", "INP") < distance("+", "INN")
    assert distance("-", "INN") < distance("-", "INP")
