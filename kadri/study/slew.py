"""Where the sky130 op-amp's slew rate goes after extraction: the slew bench on
variants of the extracted and schematic netlists, and the edges' waveforms."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kadri.blocks.opamp2s.benches import FIGURES, render_bench
from kadri.blocks.opamp2s.design import load_design
from kadri.blocks.opamp2s.wiring import net_of, read, value_of
from kadri.errors import KadriError
from kadri.kits import get_kit
from kadri.spice.runner import Run, run_many

EXTRACTED = Path("build/extracted/opamp2s.spice")
SCHEMATIC = Path("build/opamp2s/sky130/opamp2s.spice")
CORNERS = ("ss_hot", "tt")
WAVE = "wave.txt"

# devices whose current is probed: gate net, and the net of the terminal that gets the probe
PROBES = {
    "m1": ("INN", "n1"),
    "m2": ("INP", "out1"),
    "m4": ("n1", "out1"),
    "m5": ("IBIAS", "tail"),
    "m6": ("out1", "OUT"),
    "m7": ("IBIAS", "OUT"),
}
CAPACITOR = "cap_mim"

# a probe reads the current from its net into the device, so a PMOS that sources into the net reads negative
SIGN = {"m4": -1, "m6": -1}


@dataclass(frozen=True)
class Variant:
    name: str
    base: str           # "extracted" or "schematic"
    about: str
    drop: tuple = ()    # nets whose wire capacitance is removed
    only: tuple = ()    # with drop, only the capacitors to these nets
    scale: float = 0.0  # what is kept of each dropped capacitor
    ground: bool = False  # with drop and only, the capacitors go to VSS in place of the only nets
    short: tuple = ()   # nets whose wire resistance is shorted, ("*",) for all
    add: tuple = ()     # nets whose extracted capacitance is added to the schematic
    extra: tuple = ()   # capacitors added as (net, net, farads)
    probe: bool = False


VARIANTS = (
    Variant("extracted", "extracted", "as extracted", probe=True),
    Variant("no_c_out1", "extracted", "wire C of out1 removed", drop=("out1",)),
    Variant("no_c_OUT", "extracted", "wire C of OUT removed", drop=("OUT",)),
    Variant("no_c_out1_OUT", "extracted", "wire C of out1 and OUT removed", drop=("out1", "OUT")),
    Variant("no_c_tail", "extracted", "wire C of tail removed", drop=("tail",)),
    Variant("no_c_IBIAS", "extracted", "wire C of IBIAS removed", drop=("IBIAS",)),
    Variant("no_c_OUT_IBIAS", "extracted", "OUT to IBIAS removed", drop=("OUT",), only=("IBIAS",)),
    Variant("no_c_cz_out1", "extracted", "out1 to cz (beside Cc) removed", drop=("out1",), only=("cz",)),
    Variant("no_c_cz", "extracted", "wire C of cz removed", drop=("cz",)),
    Variant("half_c_out1_OUT", "extracted", "wire C of out1 and OUT halved", drop=("out1", "OUT"), scale=0.5),
    Variant("beside", "extracted", "out1 and OUT to VDD, VSS, tail and IBIAS removed", drop=("out1", "OUT"),
            only=("VDD", "VSS", "tail", "IBIAS"), probe=True),
    Variant("shield", "extracted", "out1 and OUT to tail and IBIAS moved to VSS", drop=("out1", "OUT"),
            only=("tail", "IBIAS"), ground=True, probe=True),
    Variant("beside_half", "extracted", "out1 and OUT to VDD, VSS, tail and IBIAS halved", drop=("out1", "OUT"),
            only=("VDD", "VSS", "tail", "IBIAS"), scale=0.5),
    Variant("no_c", "extracted", "every wire C removed", drop=("*",)),
    Variant("short_out1_OUT", "extracted", "wire R of out1, OUT and cz shorted", short=("out1", "OUT", "cz")),
    Variant("short", "extracted", "every wire R shorted", short=("*",)),
    Variant("short_no_c", "extracted", "every wire R shorted, every wire C removed", drop=("*",), short=("*",)),
    Variant("ibias_10p", "extracted", "10 pF from IBIAS to VSS", extra=(("IBIAS", "VSS", 10e-12),), probe=True),
    Variant("schematic", "schematic", "schematic", probe=True),
    Variant("sch_c_out1", "schematic", "schematic with the wire C of out1", add=("out1",)),
    Variant("sch_c_OUT", "schematic", "schematic with the wire C of OUT", add=("OUT",)),
    Variant("sch_c_out1_OUT", "schematic", "schematic with the wire C of out1 and OUT", add=("out1", "OUT")),
    Variant("sch_c_tail", "schematic", "schematic with the wire C of tail", add=("tail",)),
    Variant("sch_c_OUT_IBIAS", "schematic", "schematic with OUT to IBIAS", add=("OUT",), only=("IBIAS",)),
    Variant("sch_c", "schematic", "schematic with every wire C", add=("*",)),
    Variant("sch_ibias_10p", "schematic", "schematic, 10 pF from IBIAS to VSS", extra=(("IBIAS", "VSS", 10e-12),),
            probe=True),
)


# netlist edits

def _check_subckt(text, what):
    if not re.search(r"(?im)^\.subckt\s", text) or not re.search(r"(?im)^\.ends\b", text):
        raise KadriError(f"{what} holds no complete subcircuit")


def _element_lines(text):
    for index, line in enumerate(text.splitlines()):
        yield index, line, line.split()


def _wanted(net, nets):
    return "*" in nets or net in nets


def drop_capacitors(text, nets, only=(), scale=0.0, ground=False):
    """The netlist without the capacitors on nets (and, with only, to those nets alone),
    or with scale times each of them. With ground, each keeps its value and its end on
    the only nets moves to VSS, as a shield between the wires would make it. Rail-to-rail
    wiring is kept, as it carries no signal."""
    _check_subckt(text, "netlist")
    if not 0 <= scale < 1:
        raise KadriError(f"a dropped capacitor keeps a share from 0 up to 1, not {scale!r}")
    if ground and (scale or not only or "*" in nets):
        raise KadriError("a capacitor moves to VSS whole, from named nets to the only nets")
    kept, dropped = [], 0
    for _, line, fields in _element_lines(text):
        if line[:1] in "Cc" and len(fields) >= 4:
            first, second = net_of(fields[1]), net_of(fields[2])
            signal = not {first, second} <= {"VDD", "VSS"}
            hit = any(_wanted(net, nets) and (not only or other in only)
                      for net, other in ((first, second), (second, first)))
            if hit and signal:
                dropped += 1
                if ground:
                    moved = [field if net_of(field) not in only or net_of(other) not in nets else "VSS"
                             for field, other in ((fields[1], fields[2]), (fields[2], fields[1]))]
                    kept.append(" ".join([fields[0], *moved, *fields[3:]]))
                elif scale:
                    kept.append(" ".join([*fields[:3], f"{value_of(fields[3], line) * scale:.6g}", *fields[4:]]))
                continue
        kept.append(line)
    if not dropped:
        raise KadriError(f"no capacitor on {', '.join(nets)} to drop")
    return "\n".join(kept) + "\n"


def short_wires(text, nets):
    """Every piece NET__* of the nets joined into NET, and the wire resistors between them dropped."""
    _check_subckt(text, "netlist")

    def joined(node):
        net = net_of(node)
        return net if node != net and _wanted(net, nets) else node

    lines, shorted = [], 0
    for _, line, fields in _element_lines(text):
        if line[:1] in "RrCcXx" and len(fields) >= 3 and not line.startswith("."):
            count = 2
            if line[:1] in "Xx":
                # an instance's nodes run up to its model
                count = next((position for position, field in enumerate(fields) if position and not _is_node(field)),
                             len(fields)) - 1
            nodes = [joined(node) for node in fields[1:1 + count]]
            if line[:1] in "Rr" and nodes[0] == nodes[1]:
                shorted += 1
                continue
            if line[:1] in "Cc" and nodes[0] == nodes[1]:
                continue
            line = " ".join([fields[0], *nodes, *fields[1 + count:]])
        lines.append(line)
    if not shorted:
        raise KadriError(f"no wire resistor on {', '.join(nets)} to short")
    return "\n".join(lines) + "\n"


def _is_node(field):
    return not field.startswith("sky130_fd_pr__") and not field.startswith("sg13_")


def couplings(extracted, nets, only=()):
    """The extracted capacitance of the nets (to the nets only, if given), lumped per
    pair of nets, as (net, net, farads)."""
    _, pairs = read(extracted)
    chosen = [(first, second, value) for (first, second), value in sorted(pairs.items())
              if first != second and not {first, second} <= {"VDD", "VSS"}
              and any(_wanted(net, nets) and (not only or other in only)
                      for net, other in ((first, second), (second, first)))]
    if not chosen:
        raise KadriError(f"{extracted} holds no capacitance on {', '.join(nets)}")
    return chosen


def add_capacitors(text, capacitors, prefix="Cstudy"):
    _check_subckt(text, "netlist")
    lines = text.splitlines()
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    added = [f"{prefix}{index} {first} {second} {value:.6g}" for index, (first, second, value) in enumerate(capacitors)]
    return "\n".join(lines[:end] + ["* added for the slew study"] + added
                     + lines[end:]) + "\n"


def add_probes(text):
    """Zero-volt sources in series with Cc and with every unit of the probed devices.

    Returns the netlist, the probe sources of each device, and a node of each of
    out1, tail and n1 to watch."""
    _check_subckt(text, "netlist")
    lines, probes, watch = [], {name: [] for name in [*PROBES, "cc"]}, {}
    for _, line, fields in _element_lines(text):
        if line[:1] in "Xx" and len(fields) >= 4:
            model = next((field for field in fields[1:] if not _is_node(field)), "")
            nets = [net_of(node) for node in fields[1:]]
            device, terminal = None, None
            if CAPACITOR in model and "out1" in nets[:2]:
                device, terminal = "cc", nets[:2].index("out1") + 1
            elif len(fields) >= 6 and model and fields[5] == model:
                for name, (gate, net) in PROBES.items():
                    if nets[1] == gate and net in (nets[0], nets[2]):
                        device, terminal = name, 1 if nets[0] == net else 3
            if device is not None:
                node = fields[terminal]
                source = f"vprobe_{device}_{len(probes[device])}"
                fields[terminal] = f"{source}_n"
                lines.append(f"{source} {node} {source}_n 0")
                probes[device].append(source)
                watch.setdefault(net_of(node), node)
                line = " ".join(fields)
        lines.append(line)
    missing = [name for name, sources in probes.items() if not sources]
    if missing:
        raise KadriError(f"no unit of {', '.join(missing)} found to probe")
    for net, owner in (("n1", "m1"), ("tail", "m5"), ("out1", "cc")):
        if net not in watch:
            raise KadriError(f"no node of {net} found by the probe of {owner}")
    return "\n".join(lines) + "\n", probes, watch


def probe_commands(probes, watch, cell="xdut"):
    """Control lines that sum the probes per device and write the waveforms to WAVE."""
    commands = []
    for device, sources in probes.items():
        sign = SIGN.get(device, 1)
        commands.append(f"let i_{device} = 0 * time")
        commands += [f"let i_{device} = i_{device} + {sign} * i(v.{cell}.{source})" for source in sources]
    names = ["v(inp)", "v(out)", *(f"v({cell}.{watch[net]})" for net in ("out1", "tail", "n1")),
             *(f"i_{device}" for device in probes)]
    return commands + wave_commands(names)


def wave_commands(names, path=WAVE):
    """Control lines that write the vectors as columns under their names, with one time column."""
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=8", f"wrdata {path} {' '.join(names)}"]


def study_deck(bench, commands):
    lines = bench.splitlines()
    at = next((index for index, line in enumerate(lines) if line.startswith("tran ")), None)
    if at is None:
        raise KadriError("the slew bench has no tran line")
    return "\n".join(lines[:at + 1] + commands + lines[at + 1:]) + "\n"


def netlist_of(variant, extracted, schematic):
    if variant.base == "extracted":
        text = Path(extracted).read_text()
        if variant.short:
            text = short_wires(text, variant.short)
        if variant.drop:
            text = drop_capacitors(text, variant.drop, variant.only, variant.scale, variant.ground)
    else:
        text = Path(schematic).read_text()
        if variant.add:
            text = add_capacitors(text, couplings(extracted, variant.add, variant.only))
    if variant.extra:
        text = add_capacitors(text, variant.extra, prefix="Cextra")
    return text


# waveforms

def read_wave(path):
    """Columns of a wrdata file written with its vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise KadriError(f"waveform {path} is not there")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise KadriError(f"waveform {path} holds fewer than two points")
    names = rows[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise KadriError(f"waveform {path}, line {number}: {len(row)} values under {len(names)} names")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise KadriError(f"waveform {path}, line {number}: a value is not a number")
        if not all(math.isfinite(value) for value in values):
            raise KadriError(f"waveform {path}, line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None:
        raise KadriError(f"waveform {path} has no time column")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise KadriError(f"waveform {path}: time does not rise")
    return columns


def crossing(time, values, level, start, rising):
    """First time after start where values pass level in the given direction, interpolated."""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = values[index - 1], values[index]
        passed = before < level <= after if rising else before > level >= after
        if passed:
            return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    raise KadriError(f"the edge never {'rises' if rising else 'falls'} through {level:.4g} V after {start * 1e9:g} ns")


def window_rate(time, out, low, high, start, rising, first=0.2, last=0.8):
    """Rate in V/us of the edge between the fractions first and last of the step from low to high."""
    if not 0 <= first < last <= 1:
        raise KadriError(f"window {first:g} to {last:g} must lie inside 0 to 1, lower end first")
    if high <= low:
        raise KadriError(f"step from {low:g} to {high:g} V does not rise")
    near, far = (first, last) if rising else (last, first)
    level_near, level_far = low + near * (high - low), low + far * (high - low)
    begin = crossing(time, out, level_near, start, rising)
    end = crossing(time, out, level_far, begin, rising)
    return abs(level_far - level_near) / (end - begin) / 1e6


def slewing_share(time, out, on, off, begin, end, limit=0.1):
    """Share of the output's travel from begin to end during which the pair is steered,
    the off side carrying no more than limit of the pair's current."""
    if not 0 < limit < 1:
        raise KadriError(f"the steering limit must lie between 0 and 1, not {limit!r}")
    if end <= begin:
        raise KadriError("the window ends before it begins")
    travel = steered = 0.0
    for index in range(1, len(time)):
        if time[index] <= begin or time[index - 1] >= end:
            continue
        step = abs(out[index] - out[index - 1])
        carried_off = max(off[index], 0.0)
        total = on[index] + carried_off
        travel += step
        if total > 0 and carried_off <= limit * total:
            steered += step
    if travel == 0:
        raise KadriError("the output does not move inside the window")
    return steered / travel


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise KadriError(f"{moment * 1e9:g} ns lies past the waveform")


# the bench's edges: the rise starts at 100 ns, the fall at 601 ns, and the pair's side that takes the tail
EDGES = (("rise", 100e-9, True, "i_m2", "i_m1"), ("fall", 600e-9, False, "i_m1", "i_m2"))
WINDOWS = ((0.2, 0.8), (0.2, 0.5), (0.5, 0.8), (0.3, 0.7), (0.1, 0.4))
LEVELS = (0.2, 0.5, 0.8)


def edge_report(columns):
    """Per edge: the rate over each window, and at the 20, 50 and 80% levels the error
    (INP less OUT), the currents and the instantaneous rate."""
    time, inp, out = columns["time"], columns["v(inp)"], columns["v(out)"]
    low, high = inp[0], max(inp)
    report = {}
    for edge, start, rising, on, off in EDGES:
        rates = {window: window_rate(time, out, low, high, start, rising, *window) for window in WINDOWS}
        near, far = (0.2, 0.8) if rising else (0.8, 0.2)
        begin = crossing(time, out, low + near * (high - low), start, rising)
        end = crossing(time, out, low + far * (high - low), begin, rising)
        steered = slewing_share(time, out, columns[on], columns[off], begin, end)
        levels = {"before": {name: value_at(time, values, start - 5e-9) for name, values in columns.items()
                             if name.startswith("i_")}}
        for fraction in LEVELS:
            moment = crossing(time, out, low + fraction * (high - low), start, rising)
            step = 0.25e-9
            slope = (value_at(time, out, moment + step) - value_at(time, out, moment - step)) / (2 * step)
            levels[fraction] = {
                "error_v": value_at(time, inp, moment) - value_at(time, out, moment),
                "rate_vus": abs(slope) / 1e6,
                **{name: value_at(time, values, moment) for name, values in columns.items() if name.startswith("i_")},
            }
        report[edge] = {"rates": rates, "levels": levels, "steered": steered}
    return report


# Cc and Rz as drawn, alone at each corner

def passive_deck(schematic_text):
    """Cc from the current of a 1 MHz ac source across its plates, and Rz from the
    current of 0.1 V across it, both as the schematic instantiates them."""
    _check_subckt(schematic_text, "schematic")
    cc, rz = [], []
    for line in schematic_text.splitlines():
        fields = line.split()
        if line[:1] not in "Xx" or len(fields) < 3:
            continue
        model = next((index for index, field in enumerate(fields) if index and not _is_node(field)), None)
        if model is None:
            continue
        if CAPACITOR in fields[model]:
            cc.append(" ".join([fields[0], "plate", "0", *fields[model:]]))
        elif "res_" in fields[model]:
            rz.append(" ".join([fields[0], "rz", "0", "0", *fields[model:]]))
    if not cc or len(rz) != 1:
        raise KadriError("the schematic must hold Cc's plates and one Rz")
    return "\n".join(["* Cc and Rz alone", *cc, *rz, "vplate plate 0 dc 0 ac 1", "vrz rz 0 dc 0.1", ".control", "op",
                      "let rz_kohm = -0.1 / i(vrz) / 1e3", "print rz_kohm", "ac lin 1 1meg 1meg",
                      "let cc_pf = -imag(i(vplate)) / (2 * pi * 1e6) * 1e12", "print cc_pf", ".endc", ".end", ""])


def passives(schematic, corners, folder):
    kit = get_kit("sky130")
    deck = passive_deck(Path(schematic).read_text())
    runs = [Run(name=f"{corner}/passives", folder=Path(folder) / corner / "passives", deck=deck, kit=kit,
                corner=kit.corner(corner), expect=("cc_pf", "rz_kohm")) for corner in corners]
    results = run_many(runs, jobs=1)
    failed = [result for result in results if not result.ok]
    if failed:
        raise KadriError(f"{failed[0].name}: {failed[0].error}")
    return {corner: result.figures for corner, result in zip(corners, results)}


# runs

def runs_of(variants, corners, folder, extracted, schematic, jobs):
    kit = get_kit("sky130")
    design = load_design(kit)
    bench = render_bench("slew", vcm=design.vcm, cl=design.cl, ibias=design.ibias)
    runs = []
    for variant in variants:
        text = netlist_of(variant, extracted, schematic)
        deck = bench
        if variant.probe:
            text, probes, watch = add_probes(text)
            deck = study_deck(bench, probe_commands(probes, watch))
        for corner in corners:
            where = Path(folder) / corner / variant.name
            where.mkdir(parents=True, exist_ok=True)
            (where / "cells.spice").write_text(text)
            runs.append((variant, corner, Run(name=f"{corner}/{variant.name}", folder=where, deck=deck, kit=kit,
                                              corner=kit.corner(corner), netlist=where / "cells.spice",
                                              expect=FIGURES["slew"])))
    results = run_many([run for _, _, run in runs], jobs=jobs,
                       progress=lambda result, done, total: print(
                           f"  {done}/{total} {result.name}: {'ok' if result.ok else result.error}", flush=True))
    return [(variant, corner, result) for (variant, corner, _), result in zip(runs, results)]


def print_table(outcomes):
    print("| corner | run | change | rise (V/us) | fall (V/us) | lower (V/us) |")
    print("|---|---|---|---|---|---|")
    for variant, corner, result in outcomes:
        if result.ok:
            figures = result.figures
            print(f"| {corner} | {variant.name} | {variant.about} | {figures['slew_rise_vus']:.2f} | "
                  f"{figures['slew_fall_vus']:.2f} | {figures['slew_vus']:.2f} |")
        else:
            print(f"| {corner} | {variant.name} | {variant.about} | failed: {result.error} | | |")


def print_edges(outcomes):
    for variant, corner, result in outcomes:
        if not (variant.probe and result.ok):
            continue
        report = edge_report(read_wave(result.folder / WAVE))
        print(f"\n{corner}, {variant.name}")
        for edge, parts in report.items():
            rates = ", ".join(f"{int(first * 100)}-{int(last * 100)}%: {rate:.2f}"
                              for (first, last), rate in parts["rates"].items())
            print(f"  {edge} rate (V/us) {rates}; pair steered over {parts['steered'] * 100:.0f}% of the 20-80% window")
            for fraction, values in parts["levels"].items():
                currents = ", ".join(f"{name[2:]} {value * 1e6:.1f}" for name, value in values.items()
                                     if name.startswith("i_"))
                if fraction == "before":
                    print(f"    before the edge: currents (uA) {currents}")
                    continue
                print(f"    at {int(fraction * 100)}%: error {values['error_v'] * 1e3:.0f} mV, "
                      f"rate {values['rate_vus']:.2f} V/us, currents (uA) {currents}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadri.study.slew",
                                     description="the slew bench on variants of the extracted and schematic netlists")
    parser.add_argument("--corner", action="append", help=f"corner of the kit (default {', '.join(CORNERS)})")
    parser.add_argument("--run", action="append", help="variant by name (default every one)")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--out", default="build/study/slew")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        names = args.run or [variant.name for variant in VARIANTS]
        unknown = sorted(set(names) - {variant.name for variant in VARIANTS})
        if unknown:
            raise KadriError(f"unknown run {', '.join(unknown)}")
        for path in (args.extracted, args.schematic):
            if not Path(path).is_file():
                raise KadriError(f"{path} is not there; run make all and signoff extract first")
        variants = [variant for variant in VARIANTS if variant.name in names]
        corners = args.corner or CORNERS
        for corner, figures in passives(args.schematic, corners, args.out).items():
            print(f"{corner}: Cc {figures['cc_pf']:.3f} pF, Rz {figures['rz_kohm']:.3f} kohm")
        outcomes = runs_of(variants, corners, args.out, args.extracted, args.schematic, args.jobs)
        print_table(outcomes)
        print_edges(outcomes)
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 1
    return 0 if all(result.ok for _, _, result in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
