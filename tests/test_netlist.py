import re

import pytest

from kadri import mirror, pair


def _devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            values = dict(param.split("=") for param in params)
            letter = re.match(r"X([A-Z]+)_", name).group(1)
            found.setdefault(letter, []).append((drain, gate, source, body, model, float(values["w"]),
                                                 float(values["l"])))
    return found


def _subckt(text):
    line = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return line.split()[1], line.split()[2:]


def test_pair_ports_and_widths():
    cell = pair(kit="sky130", dev="nfet_01v8", w=4, l=1, fingers=8, pattern="ABBA", name="p")
    text = cell.netlist()
    assert _subckt(text) == ("p", ["DA", "DB", "GA", "GB", "S", "VSS"])
    devices = _devices(text)
    assert set(devices) == {"A", "B"}
    for letter, drain, gate in (("A", "DA", "GA"), ("B", "DB", "GB")):
        assert sum(unit[5] for unit in devices[letter]) == pytest.approx(4)
        assert {unit[:5] for unit in devices[letter]} == {(drain, gate, "S", "VSS", "sky130_fd_pr__nfet_01v8")}
        assert {unit[6] for unit in devices[letter]} == {1.0}
    assert text.splitlines()[0].startswith("*")
    assert text.rstrip().endswith(".ends p")


def test_pfet_body_is_vdd():
    cell = pair(kit="sky130", dev="pfet_01v8", w=2, l=0.5, name="pp")
    name, ports = _subckt(cell.netlist())
    assert ports[-1] == "VDD"
    assert all(unit[3] == "VDD" for units in _devices(cell.netlist()).values() for unit in units)


def test_mirror_ports_and_doubled_widths():
    cell = mirror(kit="sky130", dev="pfet_01v8", ratio="1:1:4", centroid=True, name="m")
    text = cell.netlist()
    assert _subckt(text) == ("m", ["DA", "DB", "DC", "G", "S", "VDD"])
    devices = _devices(text)
    widths = {letter: sum(unit[5] for unit in units) for letter, units in devices.items()}
    assert widths == pytest.approx({"A": 1.0, "B": 1.0, "C": 4.0})
    assert any("doubled" in note for note in cell.notes)


def test_mirror_without_centroid_keeps_the_ratio():
    cell = mirror(kit="sky130", dev="nfet_01v8", ratio="1:1:4", w=1, name="m1")
    widths = {letter: sum(unit[5] for unit in units) for letter, units in _devices(cell.netlist()).items()}
    assert widths == pytest.approx({"A": 1.0, "B": 1.0, "C": 4.0})
    assert cell.notes == []


def test_dummies_are_not_in_the_schematic():
    cell = pair(kit="sky130", dev="nfet_01v8", w=1, l=1, dummies=3, name="d")
    assert len([unit for unit in cell.array.layout.units if unit.device is None]) == 6
    assert sum(len(units) for units in _devices(cell.netlist()).values()) == 4
    assert "DUMMY" not in cell.netlist().upper()
