"""Behavioural Verilog-A model of the op-amp: its parameters, the model text and its OpenVAF build."""

import cmath
import math
import shutil
import subprocess
import tomllib
from pathlib import Path

from kadri.errors import KadriError
from kadri.spice.render import render

PARAMETERS_FILE = "opamp2s_params.toml"
MODEL_FILE = "opamp2s.va"

# name, unit, meaning; the characterisation sets every one but the last two
PARAMETERS = (
    ("gain_db", "dB", "open-loop gain at DC"),
    ("fp1", "Hz", "dominant pole"),
    ("fp2", "Hz", "second pole"),
    ("fz", "Hz", "zero, negative in the right half plane, 0 for none"),
    ("vos", "V", "input offset, OUT less INP of the follower"),
    ("vcm0", "V", "bench common mode"),
    ("sr_rise", "V/s", "rising slew rate"),
    ("sr_fall", "V/s", "falling slew rate"),
    ("vout_lo", "V", "lowest output"),
    ("vout_hi", "V", "highest output"),
    ("vicm_lo", "V", "lower edge of the input common-mode window"),
    ("vicm_hi", "V", "upper edge of the input common-mode window"),
    ("ibias_nom", "A", "reference current"),
    ("vbias", "V", "IBIAS at the reference current"),
    ("iq", "A", "supply current besides the reference"),
    ("window_width", "V", "width of the window's edges"),
    ("rout", "ohm", "output resistance"),
)
FIXED = {"window_width": 0.05, "rout": 10.0}

# the fit of the loop gain: the band it is judged over, the zeros it tries, the highest second pole
BAND = (0.1, 2.0)
ZERO_STEPS = 41
ZERO_RANGE = (1.0, 100.0)
HIGHEST_POLE = 20.0


# the fit

def response(frequency, gain, fp1, fp2, fz):
    s = 1j * frequency
    zero = 1 + (s / fz if fz else 0)
    return gain * zero / ((1 + s / fp1) * (1 + s / fp2))


def poles_for(gain, fu, phase, fz):
    """fp1 and fp2 that put the unity-gain frequency at fu with the given phase
    (degrees, negative) for a zero fz; None where no pair does."""
    fp1 = fu / gain
    for _ in range(100):
        lead = math.degrees(math.atan(fu / fz)) if fz else 0.0
        lag = -phase - math.degrees(math.atan(fu / fp1)) + lead
        if not 0 < lag < 90:
            return None
        fp2 = fu / math.tan(math.radians(lag))
        magnitude = gain * abs(1 + (1j * fu / fz if fz else 0)) / abs(1 + 1j * fu / fp2)
        if magnitude <= 1:
            return None
        previous, fp1 = fp1, fu / math.sqrt(magnitude * magnitude - 1)
        if abs(fp1 - previous) <= 1e-12 * fp1:
            return fp1, fp2
    raise KadriError(f"the poles for a zero at {fz:g} Hz did not converge in 100 steps")


def fit_loop(gain_db, fu, pm_deg, points):
    """Poles and zero of the loop gain.

    The unity-gain frequency fu and the phase margin are met exactly; of the
    zeros tried (none, and either half plane from fu to 100 fu), the one whose
    response lies nearest the measured points from fu/10 to 2 fu is kept.
    points are (frequency, gain in dB, phase in degrees).
    """
    if not (math.isfinite(fu) and fu > 0 and math.isfinite(pm_deg) and math.isfinite(gain_db)):
        raise KadriError(f"loop fit: gain {gain_db}, unity-gain frequency {fu} and phase margin {pm_deg} "
                         "must be finite, the frequency positive")
    gain = 10 ** (gain_db / 20)
    band = [(f, g, p) for f, g, p in points if BAND[0] * fu <= f <= BAND[1] * fu]
    if len(band) < 5:
        raise KadriError(f"loop fit: {len(band)} points from {BAND[0] * fu:.4g} to {BAND[1] * fu:.4g} Hz, "
                         "where at least 5 are needed")
    low, high = ZERO_RANGE
    steps = [low * (high / low) ** (k / (ZERO_STEPS - 1)) for k in range(ZERO_STEPS)]
    zeros = [0.0] + [sign * fu * step for sign in (1, -1) for step in steps]
    best = None
    for fz in zeros:
        poles = poles_for(gain, fu, pm_deg - 180, fz)
        if poles is None or poles[1] > HIGHEST_POLE * fu:
            continue
        error = 0.0
        for f, g, p in band:
            value = response(f, gain, *poles, fz)
            phase = math.degrees(cmath.phase(value))
            # the measured phase is unwrapped below -180 degrees
            phase -= 360 * round((phase - p) / 360)
            error += (20 * math.log10(abs(value)) - g) ** 2 + ((phase - p) / 5) ** 2
        error = math.sqrt(error / len(band))
        if best is None or error < best[0]:
            best = (error, *poles, fz)
    if best is None:
        raise KadriError(f"loop fit: no two poles give {fu:.4g} Hz and {pm_deg:.2f} deg with any zero tried")
    return {"fp1": best[1], "fp2": best[2], "fz": best[3], "fit_error": best[0]}


def read_loop_gain(path):
    """(frequency, dB, degrees) rows of the loop bench's wrdata file."""
    from kadri.spice.wrdata import read_wrdata

    points = []
    for frequency, gain, again, phase in read_wrdata(path, 2):
        if frequency != again:
            raise KadriError(f"{path}: the gain at {frequency:g} Hz and the phase at {again:g} Hz are on one row")
        points.append((frequency, gain, phase))
    return points


def parameters_from(figures, design_vcm, ibias, points):
    """Model parameters from the tt figures of the characterisation and the loop gain at tt."""
    def figure(bench, name):
        try:
            value = figures[bench][name]
        except KeyError:
            raise KadriError(f"the characterisation has no {bench}.{name} at tt") from None
        if not math.isfinite(value):
            raise KadriError(f"{bench}.{name} at tt is {value}")
        return value

    gain_db = figure("openloop", "gain_db")
    loop = fit_loop(gain_db, figure("loop", "ugb_mhz") * 1e6, figure("loop", "pm_deg"), points)
    values = {
        "gain_db": gain_db,
        "fp1": loop["fp1"],
        "fp2": loop["fp2"],
        "fz": loop["fz"],
        "vos": figure("dc", "vos_mv") * 1e-3,
        "vcm0": design_vcm,
        "sr_rise": figure("slew", "slew_rise_vus") * 1e6,
        "sr_fall": figure("slew", "slew_fall_vus") * 1e6,
        "vout_lo": figure("swing", "swing_lo_v"),
        "vout_hi": figure("swing", "swing_hi_v"),
        "vicm_lo": figure("icmr", "icmr_lo_v"),
        "vicm_hi": figure("icmr", "icmr_hi_v"),
        "ibias_nom": ibias,
        "vbias": figure("dc", "vbias_v"),
        "iq": figure("dc", "idd_ua") * 1e-6 - ibias,
        **FIXED,
    }
    if values["iq"] <= 0:
        raise KadriError(f"supply current {figure('dc', 'idd_ua')} uA at tt is not above the reference")
    return values, loop["fit_error"]


# the parameter file

def parameters_text(values, header):
    lines = [f"# {line}" for line in header] + ["", "[parameters]"]
    for name, unit, what in PARAMETERS:
        lines.append(f"{name} = {values[name]!r}    # {unit}, {what}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise KadriError(f"model parameter file {path} is missing; run kadri views with the datasheet")
    try:
        table = tomllib.loads(path.read_text())["parameters"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise KadriError(f"{path}: no readable [parameters] table ({error})") from None
    names = [name for name, _, _ in PARAMETERS]
    missing = [name for name in names if name not in table]
    unknown = [name for name in table if name not in names]
    if missing or unknown:
        raise KadriError(f"{path}: parameters missing: {', '.join(missing) or 'none'}; "
                         f"unknown: {', '.join(unknown) or 'none'}")
    for name in names:
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KadriError(f"{path}: parameter {name} = {value!r} is not a finite number")
    return {name: float(table[name]) for name in names}


# the model

def model_text(values, kit, command, source):
    rows = [(name, f"{values[name]:.6g}", unit, what) for name, unit, what in PARAMETERS]
    pad = max(len(name) + len(value) for name, value, _, _ in rows) + 1
    return render("opamp2s/model.va.j2", cell="opamp2s", kit=kit.name, command=command, source=source,
                  parameters=rows, pad=pad)


def compile_model(source, target):
    """OpenVAF build of the model into an OSDI library."""
    if shutil.which("openvaf") is None:
        raise KadriError("openvaf is not on PATH")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True,
                            timeout=300)
    if result.returncode != 0 or not target.is_file():
        raise KadriError(f"openvaf failed on {source}: {(result.stderr or result.stdout).strip()[-400:]}")
    return target


def wrapper_netlist(osdi, overrides=None):
    """The op-amp's subcircuit around the OSDI model, for the benches."""
    card = "".join(f" {name}={value:.9g}" for name, value in (overrides or {}).items())
    return "\n".join([
        "* opamp2s: the behavioural model through OSDI",
        ".control",
        f"pre_osdi {Path(osdi).resolve()}",
        ".endc",
        ".subckt opamp2s INP INN OUT IBIAS VDD VSS",
        "nmodel INP INN OUT IBIAS VDD VSS opamp2s_model",
        ".ends opamp2s",
        f".model opamp2s_model opamp2s{card}",
        "",
    ])


def make(block, where, characterised=None):
    """The model text from the fresh characterisation, or from the committed parameter file,
    and its OpenVAF build into the build folder."""
    from kadri.views.build import view_command

    if characterised is not None:
        values = characterised.parameters
    else:
        values = read_parameters(where.committed / PARAMETERS_FILE)
    text = model_text(values, where.kit, view_command(block, where.kit), where.committed / PARAMETERS_FILE)
    staged = where.build / "staged" / MODEL_FILE
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(text)
    compile_model(staged, where.build / "opamp2s.osdi")
    return {where.views / MODEL_FILE: text}


# the model in the benches

MODEL_BENCHES = ("openloop", "loop", "dc", "slew")


class Neutral:
    """Set-up of a deck that holds no kit device: the corner's temperature and supply only.
    The model needs no transistor models, and reading sky130's took most of each run."""

    def env(self):
        return {"OMP_NUM_THREADS": "1"}

    def prepare(self, folder):
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")

    def header(self, corner, *, mismatch=False, seed=None):
        if mismatch:
            raise KadriError("the behavioural model has no mismatch")
        return f"* {corner.name}: {corner.vdd:g} V, {corner.temp:g} C, no models\n.temp {corner.temp:g}\n" \
               f".param vdd={corner.vdd:g}\n"


class ModelKit:
    """The kit's name and corners with the neutral set-up, for runs of the model alone."""

    def __init__(self, kit):
        self.name, self.short, self.corners = kit.name, kit.short, kit.corners
        self.spice = Neutral()

    def corner(self, name):
        return next(corner for corner in self.corners if corner.name == name)


def run_model(kit, design, osdi, folder, benches=MODEL_BENCHES, overrides=None, jobs=1):
    """Figures of the model in the op-amp's own benches at tt, {bench: {figure: value}}."""
    from kadri.blocks.opamp2s.benches import FIGURES, render_bench
    from kadri.spice.runner import Run, run_many

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "opamp2s_model.spice"
    netlist.write_text(wrapper_netlist(osdi, overrides))
    neutral = ModelKit(kit)
    runs = [Run(f"model/{bench}", folder / bench,
                render_bench(bench, vcm=design.vcm, cl=design.cl, ibias=design.ibias), neutral,
                neutral.corner("tt"), netlist=netlist, expect=FIGURES[bench])
            for bench in benches]
    figures = {}
    for bench, result in zip(benches, run_many(runs, jobs)):
        if not result.ok:
            raise KadriError(f"the model's {bench} bench failed: {result.error} (in {result.folder})")
        figures[bench] = result.figures
    return figures


# tolerances of the model against the transistor level at tt
AGREEMENT = (
    ("openloop", "gain_db", "dB", 1.0),
    ("loop", "ugb_mhz", "%", 10.0),
    ("loop", "pm_deg", "deg", 5.0),
    ("slew", "slew_rise_vus", "%", 10.0),
    ("slew", "slew_fall_vus", "%", 10.0),
    ("dc", "vos_mv", "%", 5.0),
    ("dc", "idd_ua", "%", 5.0),
)


def compare(model, reference):
    """Rows (bench, figure, model, reference, difference, allowed, unit, agrees) for every figure
    of AGREEMENT; a figure missing on either side raises."""
    rows = []
    for bench, name, unit, allowed in AGREEMENT:
        try:
            ours, theirs = model[bench][name], reference[bench][name]
        except KeyError:
            raise KadriError(f"{bench}.{name} is missing from the model's or the reference's figures") from None
        if unit == "%":
            if theirs == 0:
                raise KadriError(f"{bench}.{name} of the reference is 0, so no relative difference exists")
            difference = 100 * (ours - theirs) / abs(theirs)
        else:
            difference = ours - theirs
        rows.append((bench, name, ours, theirs, difference, allowed, unit, abs(difference) <= allowed))
    return rows
