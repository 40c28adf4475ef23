"""The op-amp's datasheet: signoff's specification table, the characterisation and its plots."""

import csv
import io
import json
import math
import re
import tomllib
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from kadri.errors import KadriError
from kadri.spice.wrdata import number, read_wrdata

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
KEPT = "signoff"     # under the committed views folder: signoff's table and values as the datasheet read them


@dataclass
class SpecRow:
    name: str
    about: str
    limit: str
    worst: float
    unit: str
    where: str
    least: float
    greatest: float
    status: str


@dataclass
class SignoffRun:
    config: str
    verdict: str
    day: str
    layout_checksum: str
    rows: list                # SpecRow in the table's order
    values: list              # (row, where, value, unit)
    table_text: str
    values_text: str


# signoff's output

def spec_names(config):
    """about -> row name, over the configuration's rows and those of the limits it includes."""
    config = Path(config)
    if not config.is_file():
        raise KadriError(f"configuration {config} is missing")
    rows = []
    table = tomllib.loads(config.read_text())
    rows += table.get("spec", [])
    include = table.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return {row["about"]: row["name"] for row in rows}


def parse_table(text, source, names):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise KadriError(f"{source}: no specification table")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if cells[0] != TABLE_HEADER:
        raise KadriError(f"{source}: header {cells[0]} is not {TABLE_HEADER}")
    rows = []
    for index, row in enumerate(cells[2:], 3):
        if len(row) != len(TABLE_HEADER):
            raise KadriError(f"{source}: line {index} has {len(row)} cells, not {len(TABLE_HEADER)}")
        about, limit, worst, unit, where, least, greatest, status = row
        if about not in names:
            raise KadriError(f"{source}: line {index}: no row of the configuration is about {about!r}")
        what = f"{source}: line {index}"
        rows.append(SpecRow(names[about], about, limit, number(worst, what), unit, where,
                            number(least, what), number(greatest, what), status))
    return rows


def parse_values(text, source):
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise KadriError(f"{source}: header {header} is not {','.join(VALUES_HEADER)}")
    values = []
    for index, row in enumerate(reader, 2):
        if len(row) != len(VALUES_HEADER):
            raise KadriError(f"{source}: line {index} has {len(row)} fields, not {len(VALUES_HEADER)}")
        values.append((row[0], row[1], number(row[2], f"{source}: line {index}"), row[3]))
    if not values:
        raise KadriError(f"{source} holds no value")
    return values


def _same(printed, value):
    """A figure of table.md against a value of values.csv, to the five digits the table prints."""
    return printed == float(f"{value:.5g}")


def check_agree(rows, values, source):
    """Every row's least and greatest are those of its values, and its worst is one of them."""
    for row in rows:
        own = [value for name, _, value, _ in values if name == row.name]
        if not own:
            raise KadriError(f"{source}: values.csv has no value of row {row.name}")
        if not (_same(row.least, min(own)) and _same(row.greatest, max(own))):
            raise KadriError(f"{source}: row {row.name} gives {row.least:g} to {row.greatest:g} where its values "
                             f"run from {min(own):g} to {max(own):g}")
        if not any(_same(row.worst, value) for value in own):
            raise KadriError(f"{source}: the worst {row.worst:g} of row {row.name} is none of its values")


def read_signoff(folder, config):
    """signoff's spec table and values of the configuration's last run, checked against each other."""
    folder = Path(folder)
    report, table, values = folder / "report.json", folder / "spec" / "table.md", folder / "spec" / "values.csv"
    for path in (report, table, values):
        if not path.is_file():
            raise KadriError(f"{path} is missing; run `signoff run {config}` first")
    try:
        verdict = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise KadriError(f"{report} is not JSON ({error})") from None
    names = spec_names(config)
    rows = parse_table(table.read_text(), table, names)
    numbers = parse_values(values.read_text(), values)
    check_agree(rows, numbers, folder)
    layouts = [checksum for path, checksum in verdict.get("inputs", {}).items() if path.endswith(".gds")]
    if verdict.get("verdict") not in ("PASS", "OPEN") or len(layouts) != 1:
        raise KadriError(f"{report}: verdict {verdict.get('verdict')!r} with {len(layouts)} layouts; "
                         "the datasheet takes a whole run of one layout that passed or is open")
    day = date.fromtimestamp(report.stat().st_mtime).isoformat()
    return SignoffRun(str(config), verdict["verdict"], day, layouts[0], rows, numbers, table.read_text(),
                      values.read_text())


def read_kept(folder, config):
    """The copy of signoff's table and values kept beside the views, as the datasheet read them."""
    folder = Path(folder)
    table, values = folder / "table.md", folder / "values.csv"
    for path in (table, values):
        if not path.is_file():
            raise KadriError(f"{path} is missing")
    rows = parse_table(table.read_text(), table, spec_names(config))
    numbers = parse_values(values.read_text(), values)
    check_agree(rows, numbers, folder)
    return rows, numbers


# plots

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _png(figure):
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=100, metadata={"Software": None})
    _plt().close(figure)
    return stream.getvalue()


def loop_plot(result):
    plt = _plt()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in result.corners:
        rows = read_wrdata(result.folders[corner, "loop"] / "loop_gain.txt", 2)
        frequency = [row[0] for row in rows]
        top.semilogx(frequency, [row[1] for row in rows], label=corner)
        bottom.semilogx(frequency, [row[3] for row in rows], label=corner)
    top.axhline(0, color="grey", linewidth=0.5)
    bottom.axhline(-120, color="grey", linewidth=0.5, linestyle="--")
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=8, ncol=5)
    top.grid(True, which="both", linewidth=0.3)
    bottom.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    return _png(figure)


def step_plot(result):
    plt = _plt()
    figure, (large, small) = plt.subplots(1, 2, figsize=(8, 3.4))
    for axes, bench, start, stop, title in ((large, "slew", 50e-9, 1.2e-6, "large step (slew bench)"),
                                            (small, "settling", 80e-9, 350e-9, "small step (settling bench)")):
        for corner in result.corners:
            rows = read_wrdata(result.folders[corner, bench] / f"{bench}_step.txt", 2)
            kept = [row for row in rows if start <= row[0] <= stop]
            line, = axes.plot([row[0] * 1e9 for row in kept], [row[3] for row in kept], label=corner)
            if corner == "tt":
                axes.plot([row[0] * 1e9 for row in kept], [row[1] for row in kept], color="grey",
                          linewidth=0.8, linestyle="--", label="INP at tt")
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("time (ns)")
        axes.set_ylabel("OUT (V)")
        axes.grid(True, linewidth=0.3)
    large.legend(fontsize=7)
    figure.tight_layout()
    return _png(figure)


def offset_plot(result):
    plt = _plt()
    values = [value for _, _, value in result.samples]
    mean, sigma = mean_sigma(values)
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    axes.hist(values, bins=12, color="#6080c0", edgecolor="black", linewidth=0.5)
    axes.axvline(mean, color="black", linewidth=1)
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axvline(edge, color="black", linewidth=1, linestyle="--")
    axes.set_xlabel(f"offset at {result.offset_corner} (mV)")
    axes.set_ylabel("samples")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    return _png(figure)


# the document

def mean_sigma(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def _g(value, digits=4):
    return f"{value:.{digits}g}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# figures that no row judges: (bench, figure, what, unit, scale)
TYPICAL = (
    ("settling", "settle_ns", "settling to 0.1%, follower, small step", "ns", 1),
    ("swing", "swing_lo_v", "lowest output, gain of -1 held within 1%", "V", 1),
    ("swing", "swing_hi_v", "highest output, gain of -1 held within 1%", "V", 1),
    ("icmr", "icmr_lo_v", "lower edge of the common-mode range where the open-loop unity-gain frequency holds "
     "within 10% of its value at the bench common mode", "V", 1),
    ("icmr", "icmr_hi_v", "upper edge of the common-mode range where the open-loop unity-gain frequency holds "
     "within 10% of its value at the bench common mode", "V", 1),
    ("noise", "vn_1k_nvhz", "input-referred noise density at 1 kHz", "nV/rtHz", 1),
    ("psrr", "psrr_1k_db", "supply rejection at 1 kHz, the lower of VDD and VSS", "dB", 1),
    ("openloop", "f3db_hz", "open-loop -3 dB frequency", "kHz", 1e-3),
)

# What the benches found beyond the rows, on the design point of each kit. These sentences are
# measured, not derived, so they must be read again when a design point moves.
FINDINGS = {
    "sky130": {
        "common_mode": "They are not met over the whole common-mode range under Typical figures. Towards its "
                       "upper edges the gain and the CMRR fall far below their rows, towards its lower edges the "
                       "CMRR falls under its row, and at sf_cold_low_rclow the CMRR falls under its row a short "
                       "way above {vcm:g} V.",
        "window": ", so it keeps its full gain where the transistor level has lost it",
        "reference": "The transistor level moves its unity-gain frequency further than that and its gain hardly "
                     "at all, so with the reference 20% away from {ibias:g} uA the model's unity-gain frequency "
                     "is outside the 10% allowance.",
    },
    "sg13g2": {
        "common_mode": "They are not judged elsewhere in the common-mode range under Typical figures.",
        "window": "",
        "reference": "Away from {ibias:g} uA it is not compared with the transistor level.",
    },
}

PINS = (
    ("INP", "input", "non-inverting input"),
    ("INN", "input", "inverting input"),
    ("OUT", "output", "output, for loads up to the rated capacitance"),
    ("IBIAS", "input", "reference current into the pin (the gate and drain of the bias mirror's NMOS diode)"),
    ("VDD", "supply", "positive supply"),
    ("VSS", "supply", "ground, also the body of every NMOS device"),
)


def document(block, where, design, kit_limits, signoff, result, kept, plots):
    from kadri.blocks.opamp2s.design import spice_number
    from kadri.views import veriloga

    kit = where.kit
    if kit.short not in FINDINGS:
        raise KadriError(f"the datasheet has no findings for kit {kit.name}")
    ibias_ua = spice_number(design.ibias, "A", "reference") * 1e6
    found = {key: text.format(vcm=design.vcm, ibias=ibias_ua) for key, text in FINDINGS[kit.short].items()}
    area = next((row for row in signoff.rows if row.name == "area"), None)
    offset = next(row for row in signoff.rows if row.name == "offset")
    signed = sorted(value for row, where, value, _ in signoff.values
                    if row == "offset" and where.startswith(f"{result.offset_corner},"))
    if len(signed) != 2:
        raise KadriError(f"signoff's values hold {len(signed)} offset figures at {result.offset_corner}, not two")
    samples = [value for _, _, value in result.samples]
    mean, sigma = mean_sigma(samples)
    corners = result.corners
    lines = [
        f"# {block} on {kit.name}",
        "",
        f"Generated by `kadri views {block} --kit {kit.name}` at {result.commit} on {result.day}. Do not edit: "
        "rerun the command.",
        "",
        f"{block} is a two-stage Miller op-amp: an NMOS differential pair with a PMOS mirror load, a PMOS "
        "common-source second stage, and Miller compensation through a capacitor in series with a nulling "
        "resistor. Every current is mirrored from the reference current drawn into IBIAS. The block is drawn "
        f"from the project's matched primitives on {kit.name} and judged on its extracted netlist.",
        "",
        "## Pins",
        "",
        _table(["Pin", "Direction", "Function"], PINS),
        "",
        "The subcircuit's ports are INP INN OUT IBIAS VDD VSS, in this order.",
        "",
        "## Conditions",
        "",
        _table(["Condition", "Value"], [
            ["supply VDD", f"{design.vdd:g} V nominal, {kit_limits['vdd_low']:g} to {kit_limits['vdd_high']:g} V"],
            ["temperature", f"{kit_limits['temp_low']:g} to {kit_limits['temp_high']:g} C"],
            ["load on OUT", f"{spice_number(design.cl, 'F', 'load') * 1e12:g} pF"],
            ["reference into IBIAS", f"{ibias_ua:g} uA from a current "
             "source to VDD"],
            ["bench common mode", f"{design.vcm:g} V"],
            ["area", f"{area.worst:g} um2 (the layout's bounding box)" if area else "not judged"],
        ]),
        "",
        "## Specification after extraction",
        "",
        f"Every row of the specification, with its worst figure over the corners of `signoff run {signoff.config}` "
        f"(verdict SIGNOFF {signoff.verdict}, report of {signoff.day}, layout sha256 {signoff.layout_checksum[:16]}...). "
        f"signoff's table and values as read here are kept in {kept}.",
        "",
        _table(["Row", "Limit", "Worst", "Unit", "Where", "Status"],
               [[row.about, row.limit, f"{row.worst:.5g}", row.unit, row.where, row.status] for row in signoff.rows]),
        "",
        f"Each simulated row holds the inputs at the bench common mode of {design.vcm:g} V, and the slew row steps "
        "them from 0.3 V below it to 0.3 V above. " + found["common_mode"],
        "",
        "## Typical figures",
        "",
        f"No row judges these. They come from `{result.corner_command}` on the netlist of `signoff extract` "
        f"(sha256 {result.checksum[:16]}...), at {', '.join(corners)}.",
        "",
        _table(["Figure", *corners, "Unit"],
               [[what, *[_g(result.figures[corner][bench][figure] * scale) for corner in corners], unit]
                for bench, figure, what, unit, scale in TYPICAL]),
        "",
        "## Plots",
        "",
        f"Loop gain and phase of the follower with {spice_number(design.cl, 'F', 'load') * 1e12:g} pF at the five "
        "corners (loop bench of the run above). "
        "The dashed line marks -120 deg, a phase margin of 60 deg.",
        "",
        f"![loop gain]({plots['loop']})",
        "",
        "The follower's large step (slew bench) and small step (settling bench) at the five corners, from the "
        "same run.",
        "",
        f"![steps]({plots['steps']})",
        "",
        f"Offset over {len(samples)} mismatch samples at {result.offset_corner}, the corner of the signed-off "
        f"figure, from `{result.sample_command}`. This run reads a mean of {mean:.3g} mV and 3 sigma of "
        f"{3 * sigma:.3g} mV (the lines), so {mean - 3 * sigma:.3g} to {mean + 3 * sigma:.3g} mV. signoff's own "
        f"40 samples there gave {signed[0]:.3g} to {signed[1]:.3g} mV, and the signed-off figure is "
        f"{offset.worst:.5g} mV against a limit of {offset.limit}. The two runs draw different samples, so "
        "they differ by the spread of a 40-sample estimate.",
        "",
        f"![offset]({plots['offset']})",
        "",
        "## Behavioural model",
        "",
        f"views/{block}/{kit.short}/{veriloga.MODEL_FILE} is a Verilog-A model for system simulation, built with "
        "OpenVAF and loaded into ngspice through OSDI (`pre_osdi opamp2s.osdi` in a control section). Its "
        f"parameters are fitted to the tt figures of the run above and kept in {veriloga.PARAMETERS_FILE}. It has "
        "the DC gain, two poles and a zero, the offset, separate rising and falling slew limits, the output "
        "swing, the input common-mode window and the supply current. It has no CMRR, PSRR or noise. Its input "
        f"window takes the two common-mode edges under Typical figures at tt{found['window']}. It is fitted at "
        f"{ibias_ua:g} uA. Its slew currents and supply current follow the reference current in proportion, and "
        f"its DC gain and unity-gain frequency follow the square root of it. {found['reference']} In the same "
        "benches at tt it reads:",
        "",
        _table(["Bench", "Figure", "Model", "Transistor level", "Difference", "Allowed"],
               [[bench, figure, _g(ours, 5), _g(theirs, 5), f"{difference:.3g} {unit}", f"{allowed:g} {unit}"]
                for bench, figure, ours, theirs, difference, allowed, unit, _ in result.model_rows]),
        "",
    ]
    return "\n".join(lines)


def kit_conditions(config):
    """Supply and temperature ranges from the corners of the locked limits."""
    table = tomllib.loads(Path(config).read_text())
    include = table.get("include")
    corners = list(table.get("corner", []))
    for path in [include] if isinstance(include, str) else include or []:
        corners += tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise KadriError(f"{config} has no corner")
    return {"vdd_low": min(c["vdd"] for c in corners), "vdd_high": max(c["vdd"] for c in corners),
            "temp_low": min(c["temp"] for c in corners), "temp_high": max(c["temp"] for c in corners)}


def offset_corner(signoff):
    row = next((row for row in signoff.rows if row.name == "offset"), None)
    if row is None:
        raise KadriError("signoff's table has no offset row")
    match = re.match(r"([A-Za-z_]\w*),", row.where)
    if not match:
        raise KadriError(f"the offset row's place {row.where!r} names no corner")
    return match.group(1)


def make(block, where, characterised=None):
    from kadri.blocks.opamp2s.design import load_design

    if characterised is None:
        raise KadriError("the datasheet needs the characterisation that kadri views runs with it")
    config = Path("signoff") / f"{block}_{where.kit.short}.toml"
    signoff = characterised.signoff
    design = load_design(where.kit)
    name = f"datasheet_{block}_{where.kit.short}"
    plots = {"loop": where.doc / "datasheet" / f"{name}_loop.png",
             "steps": where.doc / "datasheet" / f"{name}_steps.png",
             "offset": where.doc / "datasheet" / f"{name}_offset.png"}
    kept = where.views / KEPT
    files = {
        plots["loop"]: loop_plot(characterised),
        plots["steps"]: step_plot(characterised),
        plots["offset"]: offset_plot(characterised),
        kept / "table.md": signoff.table_text,
        kept / "values.csv": signoff.values_text,
    }
    text = document(block, where, design, kit_conditions(config), signoff, characterised, kept,
                    {key: Path("datasheet") / path.name for key, path in plots.items()})
    files[where.doc / f"{name}.md"] = text
    return files
