import math
import re
import subprocess
from pathlib import Path

import pytest

from kadri.errors import KadriError
from kadri.study.slew import (VARIANTS, add_capacitors, add_probes, couplings, crossing, drop_capacitors,
                              edge_report, passive_deck, passives, probe_commands, read_wave, short_wires,
                              slewing_share, study_deck, wave_commands, window_rate)

CASES = Path(__file__).parent / "cases" / "slew"
EXTRACTED = (CASES / "small_extracted.spice").read_text()
SCHEMATIC = (CASES / "small_schematic.spice").read_text()


def capacitors(text):
    return {fields[0]: fields for fields in (line.split() for line in text.splitlines()) if fields[:1]
            and fields[0][0] in "Cc"}


def resistors(text):
    return [line for line in text.splitlines() if line[:1] in "Rr"]


# netlist edits

def test_drop_every_capacitor_of_out1():
    kept = capacitors(drop_capacitors(EXTRACTED, ("out1",)))
    assert sorted(kept) == ["Cw2", "Cw3", "Cw5", "Cw6"]


def test_drop_only_the_coupling_beside_cc():
    kept = capacitors(drop_capacitors(EXTRACTED, ("out1",), only=("cz",)))
    assert "Cw4" not in kept and len(kept) == 7


def test_drop_everything_keeps_the_rails():
    kept = capacitors(drop_capacitors(EXTRACTED, ("*",)))
    assert sorted(kept) == ["Cw5"]


def test_scaled_capacitors_keep_their_share():
    kept = capacitors(drop_capacitors(EXTRACTED, ("OUT",), only=("IBIAS",), scale=0.25))
    assert float(kept["Cw2"][3]) == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert kept["Cw3"][3] == "200f"


@pytest.mark.parametrize("scale", [-0.01, 1.0])
def test_a_scale_outside_zero_to_one_fails(scale):
    with pytest.raises(KadriError, match="keeps a share"):
        drop_capacitors(EXTRACTED, ("OUT",), scale=scale)


def test_a_scale_just_under_one_is_taken():
    kept = capacitors(drop_capacitors(EXTRACTED, ("OUT",), only=("IBIAS",), scale=0.999))
    assert float(kept["Cw2"][3]) == pytest.approx(19.98e-15, rel=1e-9, abs=0)


def test_a_shield_moves_the_far_end_to_vss():
    kept = capacitors(drop_capacitors(EXTRACTED, ("out1", "OUT"), only=("tail", "IBIAS"), ground=True))
    assert kept["Cw1"][1:] == ["out1__a_3t2", "VSS", "50f"]
    assert kept["Cw2"][1:] == ["OUT__l2t1", "VSS", "20f"]
    assert kept["Cw0"][1:] == ["out1__a_3t1", "VDD", "100f"] and len(kept) == 8


@pytest.mark.parametrize("options", [dict(scale=0.5), dict(only=()), dict(nets=("*",))])
def test_a_shield_takes_whole_capacitors_between_named_nets(options):
    arguments = dict(nets=("out1",), only=("tail",), ground=True)
    arguments.update(options)
    with pytest.raises(KadriError, match="moves to VSS whole"):
        drop_capacitors(EXTRACTED, **arguments)


def test_dropping_a_net_without_capacitors_fails():
    with pytest.raises(KadriError, match="no capacitor on INN"):
        drop_capacitors(EXTRACTED, ("INN",))


def test_short_joins_the_pieces_of_out1_only():
    text = short_wires(EXTRACTED, ("out1",))
    assert [line.split()[0] for line in resistors(text)] == ["Rw2", "Rw3", "Rw4", "Rw5", "Rw6"]
    assert "out1__" not in text and "OUT__l2t1" in text
    assert "X5 OUT__l2t1 out1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5" in text
    assert "X9 out1 cz sky130_fd_pr__cap_mim_m3_1 l=29.71 w=29.71" in text
    # a capacitor within out1 goes with its wire, one to another net stays
    assert "Cw7" not in capacitors(text) and capacitors(text)["Cw4"][1:3] == ["out1", "cz"]
    assert "tail__a_2t1" in text


def test_short_of_every_net_leaves_no_resistor():
    text = short_wires(EXTRACTED, ("*",))
    assert resistors(text) == []
    assert not re.search(r"\w__[al]", text)
    assert "X10 cz OUT VSS sky130_fd_pr__res_high_po_0p35 l=3.97" in text


def test_short_without_a_wire_resistor_fails():
    with pytest.raises(KadriError, match="no wire resistor on cz"):
        short_wires(EXTRACTED, ("cz",))


@pytest.mark.parametrize("edit", [
    lambda text: drop_capacitors(text, ("out1",)),
    lambda text: short_wires(text, ("*",)),
    lambda text: add_probes(text),
    lambda text: add_capacitors(text, [("out1", "VDD", 1e-15)]),
])
def test_a_netlist_without_a_subcircuit_fails(edit):
    with pytest.raises(KadriError, match="no complete subcircuit"):
        edit((CASES / "bare.spice").read_text())


def test_couplings_lump_the_pieces_by_hand(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED)
    # out1: 100 fF to VDD, 50 fF to tail, 30 fF to cz
    assert couplings(path, ("out1",)) == [("VDD", "out1", pytest.approx(100e-15, rel=1e-9, abs=0)),
                                          ("cz", "out1", pytest.approx(30e-15, rel=1e-9, abs=0)),
                                          ("out1", "tail", pytest.approx(50e-15, rel=1e-9, abs=0))]
    assert couplings(path, ("OUT",), only=("IBIAS",)) == [("IBIAS", "OUT", pytest.approx(20e-15, rel=1e-9, abs=0))]
    assert len(couplings(path, ("*",))) == 6
    with pytest.raises(KadriError, match="no capacitance on INN"):
        couplings(path, ("INN",))


def test_capacitors_go_inside_the_subcircuit():
    text = add_capacitors(SCHEMATIC, [("out1", "VDD", 1e-13), ("IBIAS", "VSS", 1e-11)], prefix="Cextra")
    lines = text.splitlines()
    assert lines.index("Cextra1 IBIAS VSS 1e-11") == lines.index(".ends opamp2s") - 1
    assert "Cextra0 out1 VDD 1e-13" in lines


# probes

@pytest.mark.parametrize("netlist", [EXTRACTED, SCHEMATIC])
def test_one_probe_for_each_unit(netlist):
    text, probes, watch = add_probes(netlist)
    assert {device: len(sources) for device, sources in probes.items()} == {
        "m1": 1, "m2": 1, "m4": 1, "m5": 1, "m6": 1, "m7": 1, "cc": 1}
    assert set(watch) >= {"out1", "tail", "n1"}
    lines = text.splitlines()
    # the source stands between the net and the unit, on the probed net's side
    source = probes["m2"][0]
    probe = next(line for line in lines if line.startswith(f"{source} "))
    assert probe.split()[1].startswith("out1") and probe.split()[2] == f"{source}_n"
    assert sum(f"{source}_n" in line for line in lines) == 2
    assert text.count("vprobe_") == 2 * 7 + 7


def test_the_bias_diode_and_dummies_are_not_probed():
    text, probes, _ = add_probes(EXTRACTED)
    assert "X7 IBIAS IBIAS VSS VSS" in text and "X8 VSS VSS VSS VSS" in text


def test_a_device_without_units_fails():
    netlist = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X4 "))
    with pytest.raises(KadriError, match="no unit of m5"):
        add_probes(netlist)


def test_probe_lines_sum_with_the_sign_of_the_sourcing_side():
    commands = probe_commands({"m5": ["vprobe_m5_0", "vprobe_m5_1"], "m6": ["vprobe_m6_0"]},
                              {"out1": "out1", "tail": "tail", "n1": "n1"})
    assert commands[:5] == ["let i_m5 = 0 * time", "let i_m5 = i_m5 + 1 * i(v.xdut.vprobe_m5_0)",
                            "let i_m5 = i_m5 + 1 * i(v.xdut.vprobe_m5_1)", "let i_m6 = 0 * time",
                            "let i_m6 = i_m6 + -1 * i(v.xdut.vprobe_m6_0)"]
    assert commands[-1] == "wrdata wave.txt v(inp) v(out) v(xdut.out1) v(xdut.tail) v(xdut.n1) i_m5 i_m6"


def test_the_probe_lines_follow_the_tran_line():
    deck = study_deck("* bench\nvin a 0 1\n.control\ntran 1n 1u\nprint x\n.endc\n.end\n", ["let y = 1"])
    assert deck.splitlines()[3:6] == ["tran 1n 1u", "let y = 1", "print x"]
    with pytest.raises(KadriError, match="no tran line"):
        study_deck("* bench\n.control\nop\n.endc\n.end\n", ["let y = 1"])


def test_every_variant_has_a_known_base():
    assert len({variant.name for variant in VARIANTS}) == len(VARIANTS)
    for variant in VARIANTS:
        assert variant.base in ("extracted", "schematic")
        assert not (variant.base == "extracted" and variant.add)
        assert not (variant.base == "schematic" and (variant.drop or variant.short))


# Cc and Rz alone

def test_the_passives_are_taken_from_the_schematic():
    lines = passive_deck(SCHEMATIC).splitlines()
    assert "Xcc plate 0 sky130_fd_pr__cap_mim_m3_1 w=29.71 l=29.71" in lines
    assert "Xrz rz 0 0 sky130_fd_pr__res_high_po w=0.35 l=3.97" in lines


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace("Xcc out1 cz sky130_fd_pr__cap_mim_m3_1 w=29.71 l=29.71\n", ""),
    SCHEMATIC.replace("Xrz cz OUT VSS", "Xrz cz OUT VSS sky130_fd_pr__res_high_po w=0.35 l=3.97\nXrz2 cz OUT VSS"),
    (CASES / "bare.spice").read_text(),
])
def test_a_schematic_without_one_cc_and_one_rz_fails(text):
    with pytest.raises(KadriError):
        passive_deck(text)


def test_cc_at_tt_against_its_area(tmp_path, sky130):
    """29.71 um square at 2 fF/um2 is 1.765 pF; the kit widens the plate a little."""
    path = tmp_path / "schematic.spice"
    path.write_text(SCHEMATIC)
    figures = passives(path, ["tt"], tmp_path)["tt"]
    assert figures["cc_pf"] == pytest.approx(29.71 ** 2 * 2e-3, rel=0.02)
    assert 3 < figures["rz_kohm"] < 8


# waveforms

def write_wave(path, columns):
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][index]:.10g}" for name in names)
                                for index in range(len(columns[names[0]]))]
    path.write_text("\n".join(rows) + "\n")
    return path


def ramp_edges(rise_vus=10.0, fall_vus=5.0, low=0.775, high=1.375, step=0.1e-9):
    """Input steps at 100 and 601 ns, and an output that ramps after each at a fixed rate."""
    columns = {name: [] for name in ("time", "v(inp)", "v(out)", "i_m1", "i_m2")}
    rise_end = 100e-9 + (high - low) / (rise_vus * 1e6)
    fall_end = 601e-9 + (high - low) / (fall_vus * 1e6)
    for index in range(int(1.2e-6 / step) + 1):
        t = index * step
        inp = high if 100e-9 <= t < 601e-9 else low
        if t < 100e-9:
            out = low
        elif t < 601e-9:
            out = min(high, low + (t - 100e-9) * rise_vus * 1e6)
        else:
            out = max(low, high - (t - 601e-9) * fall_vus * 1e6)
        # the pair is steered over the first half of each ramp, then shares the tail
        rising = 100e-9 <= t < 601e-9
        middle = 100e-9 + (rise_end - 100e-9) / 2 if rising else 601e-9 + (fall_end - 601e-9) / 2
        steered = t < middle
        on, off = (25e-6, 0.0) if steered else (15e-6, 10e-6)
        columns["time"].append(t)
        columns["v(inp)"].append(inp)
        columns["v(out)"].append(out)
        columns["i_m2"].append(on if rising else off)
        columns["i_m1"].append(off if rising else on)
    return columns


def test_rates_of_a_ramp_by_hand(tmp_path):
    report = edge_report(read_wave(write_wave(tmp_path / "wave.txt", ramp_edges())))
    for edge, rate in (("rise", 10.0), ("fall", 5.0)):
        for window, value in report[edge]["rates"].items():
            assert value == pytest.approx(rate, rel=1e-6), (edge, window)
        for fraction, values in report[edge]["levels"].items():
            if fraction != "before":
                assert values["rate_vus"] == pytest.approx(rate, rel=1e-3)
    # the input stands 0.6 V from the start, so the error at 20% of the rise is 0.48 V
    assert report["rise"]["levels"][0.2]["error_v"] == pytest.approx(0.48, abs=1e-6)
    assert report["fall"]["levels"][0.2]["error_v"] == pytest.approx(-0.12, abs=1e-6)
    # steered up to the middle of the ramp, which is the middle of the 20-80% window
    assert report["rise"]["steered"] == pytest.approx(0.5, abs=0.01)
    assert report["fall"]["steered"] == pytest.approx(0.5, abs=0.01)


def test_rate_of_an_exponential_by_hand():
    """A first-order edge crosses 20% and 80% of its step tau * ln(4) apart."""
    tau = 10e-9
    time = [index * 0.01e-9 for index in range(20001)]
    out = [1 - math.exp(-t / tau) for t in time]
    assert window_rate(time, out, 0.0, 1.0, 0.0, True) == pytest.approx(0.6 / (tau * math.log(4)) / 1e6, rel=1e-4)


@pytest.mark.parametrize("first, last", [(-0.01, 0.8), (0.2, 1.01), (0.5, 0.5), (0.8, 0.2)])
def test_a_window_past_its_limits_fails(first, last):
    time, out = [0.0, 1.0], [0.0, 1.0]
    with pytest.raises(KadriError, match="window"):
        window_rate(time, out, 0.0, 1.0, 0.0, True, first, last)


def test_a_window_just_inside_its_limits_is_taken():
    time, out = [0.0, 1e-6], [-0.001, 1.001]
    assert window_rate(time, out, 0.0, 1.0, 0.0, True, 0.0, 1.0) == pytest.approx(1.002)


def test_a_step_that_does_not_rise_fails():
    with pytest.raises(KadriError, match="does not rise"):
        window_rate([0.0, 1.0], [0.0, 1.0], 1.0, 1.0, 0.0, True)


def test_an_edge_that_stops_just_short_of_80_percent_fails():
    time = [0.0, 1e-6, 2e-6]
    with pytest.raises(KadriError, match="never rises through 0.8"):
        window_rate(time, [0.0, 0.7999, 0.7999], 0.0, 1.0, 0.0, True)
    assert window_rate(time, [0.0, 0.8001, 0.8001], 0.0, 1.0, 0.0, True) > 0


def test_a_fall_is_found_after_its_start_only():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    out = [1.0, 0.0, 1.0, 1.0, 0.0]
    assert crossing(time, out, 0.5, 0.0, False) == pytest.approx(0.5)
    assert crossing(time, out, 0.5, 2.5, False) == pytest.approx(3.5)


@pytest.mark.parametrize("limit", [0.0, 1.0])
def test_a_steering_limit_outside_zero_to_one_fails(limit):
    with pytest.raises(KadriError, match="steering limit"):
        slewing_share([0.0, 1.0], [0.0, 1.0], [1.0, 1.0], [0.0, 0.0], 0.0, 1.0, limit)


def test_steering_just_inside_and_just_past_its_limit():
    time, out, on = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [9.0, 9.0, 9.0]
    assert slewing_share(time, out, on, [0.0, 1.0, 1.0], 0.0, 2.0) == 1.0
    assert slewing_share(time, out, on, [0.0, 1.0, 1.01], 0.0, 2.0) == pytest.approx(0.5)


def test_a_still_output_or_an_empty_window_fails():
    with pytest.raises(KadriError, match="does not move"):
        slewing_share([0.0, 1.0], [0.5, 0.5], [1.0, 1.0], [0.0, 0.0], 0.0, 1.0)
    with pytest.raises(KadriError, match="ends before it begins"):
        slewing_share([0.0, 1.0], [0.0, 1.0], [1.0, 1.0], [0.0, 0.0], 1.0, 1.0)


@pytest.mark.parametrize("text, message", [
    ("time v(out)\n0 0\n1 zero\n2 1\n", "not a number"),
    ("time v(out)\n0 0\n1\n2 1\n", "1 values under 2 names"),
    ("time v(out)\n0 0\n1 nan\n2 1\n", "not finite"),
    ("time v(out)\n0 0\n2 1\n1 1\n", "time does not rise"),
    ("t v(out)\n0 0\n1 1\n", "no time column"),
    ("time v(out)\n0 0\n", "fewer than two points"),
])
def test_a_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(KadriError, match=message):
        read_wave(path)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(KadriError, match="is not there"):
        read_wave(tmp_path / "wave.txt")


def test_wrdata_of_an_rc_step_against_the_hand_calculation(tmp_path):
    """ngspice writes the columns that read_wave expects; 1 kohm and 1 nF rise from
    20% to 80% in tau ln(4) = 1.386 us, 0.433 V/us for a 1 V step."""
    deck = "\n".join(["* rc step", "vin inp 0 pwl(0 0 1n 1)", "r1 inp out 1k", "c1 out 0 1n", ".control",
                      "tran 2n 10u 0 2n", *wave_commands(["v(inp)", "v(out)"]), ".endc", ".end", ""])
    (tmp_path / "rc.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    columns = read_wave(tmp_path / "wave.txt")
    assert set(columns) == {"time", "v(inp)", "v(out)"}
    rate = window_rate(columns["time"], columns["v(out)"], 0.0, 1.0, 1e-9, True)
    assert rate == pytest.approx(0.6 / (1e-6 * math.log(4)) / 1e6, rel=0.005)


# the built netlists

@pytest.fixture(scope="module")
def built(sky130_extracted):
    root = Path(__file__).resolve().parent.parent
    return (sky130_extracted.read_text(), (root / "build" / "opamp2s" / "sky130" / "opamp2s.spice").read_text())


def devices(text):
    """Every device but the dummies, as its model, its nets and its sizes."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        at = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
        nets = tuple(field.split("__", 1)[0] for field in fields[1:at])
        if set(nets) <= {"VDD", "VSS"}:
            continue
        model = fields[at].removesuffix("_0p35")
        sizes = tuple(sorted(field for field in fields[at + 1:] if field.split("=")[0] in ("w", "l")))
        found.append((model, nets, sizes))
    return sorted(found)


def test_the_bare_extracted_netlist_is_the_schematic(built):
    """With every wire shorted and every wire capacitor gone, the extracted netlist holds
    the schematic's devices on the schematic's nets, so a study run differs from the
    schematic by the wiring alone."""
    extracted, schematic = built
    bare = drop_capacitors(short_wires(extracted, ("*",)), ("*",))
    assert resistors(bare) == []
    assert all(fields[1:3] == ["VDD", "VSS"] or fields[1:3] == ["VSS", "VDD"] for fields in capacitors(bare).values())
    # the extracted resistor has its width in the model name, and Magic may swap drain and source
    def normal(entries):
        return sorted((model, (nets[2], nets[1], nets[0], *nets[3:]) if len(nets) == 4 and nets[0] > nets[2] else nets,
                       tuple(size for size in sizes if not (model.endswith("res_high_po") and size.startswith("w="))))
                      for model, nets, sizes in entries)
    assert normal(devices(bare)) == normal(devices(schematic))


def test_every_unit_of_the_built_netlists_is_probed(built):
    from kadri.blocks.opamp2s.design import load_design
    from kadri.kits import get_kit

    design = load_design(get_kit("sky130"))
    expected = {name: design.devices[name].fingers for name in ("m1", "m2", "m4", "m5", "m6", "m7")}
    for text in built:
        _, probes, _ = add_probes(text)
        assert {device: len(sources) for device, sources in probes.items()} == {**expected, "cc": 1}
