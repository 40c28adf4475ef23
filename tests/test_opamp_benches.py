import cmath
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from kadri.blocks.opamp2s.benches import BENCHES, FIGURES, render_bench, write_benches
from kadri.errors import KadriError

MODEL = Path(__file__).parent / "cases/behavioural_opamp.spice"
STAND_INS = Path(__file__).parent / "cases/icmr_opamps.spice"
VDD = 1.8
VCM = 1.0
KELVIN = 27 + 273.15
BOLTZMANN = 1.380649e-23
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def model_defaults():
    """The parameters of the behavioural model, from its .subckt card."""
    card = re.search(r"^\.subckt opamp2s .*?\n((?:\+.*\n)+)", MODEL.read_text(), re.M)[1]
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", card)}


DEFAULTS = model_defaults()


def variant(name, **changes):
    """A cell of the behavioural model with some parameters changed."""
    overrides = " ".join(f"{key}={value:g}" for key, value in changes.items())
    return (f".subckt {name} inp inn out ibias vdd vss\n"
            f"xcore inp inn out ibias vdd vss opamp2s {overrides}\n"
            f".ends {name}\n"), dict(DEFAULTS, **changes)


def run_bench(folder, bench, cell="opamp2s", cells="", behaviour=None, **values):
    """Run one bench deck behind a header like signoff's; return exit status, log and printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    title, body = render_bench(bench, vcm=values.pop("vcm", VCM), cell=cell, **values).split("\n", 1)
    header = f".param vdd={VDD}\n.temp 27\n.include {MODEL}\n{cells}"
    deck = folder / f"{bench}.sp"
    deck.write_text(f"{title}\n{header}{body}")
    init = ["set num_threads=1"] + [f"set ngbehavior={behaviour}"] * bool(behaviour)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=60)
    log = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(log)
    printed = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", log)}
    return done.returncode, log, printed


def figures_of(folder, bench, **options):
    status, log, printed = run_bench(folder, bench, **options)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    assert status == 0 and not errors, f"{bench} failed: {errors[:3]}"
    missing = [name for name in FIGURES[bench] if name not in printed]
    assert not missing, f"{bench} printed no {missing}"
    return printed


# hand values

def coupling(rejection_db):
    return 10 ** (-rejection_db / 20)


def beyond_window(p, v):
    return max(v - p["win_hi"], p["win_lo"] - v, 0)


def follower_out(p, vin):
    """OUT of the follower at DC, inside the output clamps."""
    gain = p["a0"] * max(0, 1 - beyond_window(p, vin) / p["win_drop"])
    kcm = coupling(p["cmrr"])
    error = p["vos"] + p["win_slope"] * beyond_window(p, vin) + kcm * (vin / 2 - p["vcm0"])
    return gain * (vin + error) / (1 + gain - gain * kcm / 2)


def open_loop(p, frequency, feedback=False):
    kcm = coupling(p["cmrr"])
    gain = p["a0"] * (1 - kcm / 2 if feedback else 1 + kcm / 2)
    return gain / ((1 + 1j * frequency * p["a0"] / p["gbw"]) * (1 + 1j * frequency / p["f2"]))


def unity_gain(loop):
    """Unity-gain frequency and phase margin of a loop gain with a falling magnitude."""
    low, high = 1.0, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(loop(low)))


def slew_rates(p):
    """Rates in V/us while the input stage is saturated; gload draws on the ramp at mid-step."""
    drain = VCM * 2 * math.pi * p["gbw"] * p["cc"] / p["a0"]
    return (p["irise"] - drain) / p["cc"] / 1e6, (p["ifall"] + drain) / p["cc"] / 1e6


def follower_step(p):
    """The follower's two-pole step response, as the part of the step still to come at time t."""
    kcm = coupling(p["cmrr"])
    feedback = p["a0"] * (1 - kcm / 2)
    first, second = 2 * math.pi * p["gbw"] / p["a0"], 2 * math.pi * p["f2"]
    root = cmath.sqrt((first + second) ** 2 - 4 * first * second * (1 + feedback))
    pole_a, pole_b = (-(first + second) + root) / 2, (-(first + second) - root) / 2

    def remaining(t):
        return ((pole_a * cmath.exp(pole_b * t) - pole_b * cmath.exp(pole_a * t)) / (pole_a - pole_b)).real

    return remaining


def crossing(function, level, early, late):
    """Time between early and late where a function that is above level at early falls through it."""
    for _ in range(60):
        middle = (early + late) / 2
        early, late = (middle, late) if function(middle) > level else (early, middle)
    return late


def settling_time(p, band=1e-3, step=0.01):
    """Time for the follower to stay within band x step of its final value."""
    remaining = follower_step(p)
    change = follower_out(p, VCM + step / 2) - follower_out(p, VCM - step / 2)

    def distance(t):
        return abs(change * remaining(t))

    t, dt = 1e-6, 1e-11
    assert distance(t) < band * step / 100
    while distance(t) <= band * step:
        t -= dt
    return crossing(distance, band * step, t, t + dt) * 1e9


def linear_slew_rates(p, swing=0.3):
    """Rise and fall in V/us between 20% and 80% of the step, when the input stage never saturates."""
    low, high = follower_out(p, VCM - swing), follower_out(p, VCM + swing)
    level_20, level_80 = VCM - 0.6 * swing, VCM + 0.6 * swing
    remaining = follower_step(p)

    def time_at(fraction):
        return crossing(remaining, fraction, 0, 1e-6)

    rise = time_at(1 - (level_80 - low) / (high - low)) - time_at(1 - (level_20 - low) / (high - low))
    fall = time_at((level_20 - low) / (high - low)) - time_at((level_80 - low) / (high - low))
    return 1.2 * swing / rise / 1e6, 1.2 * swing / fall / 1e6


def swing_edges(p, limit=0.01):
    """OUT where the inverting stage's gain has fallen by limit, from the slope of the soft clamp."""
    half_loop = p["a0"] * (1 - coupling(p["cmrr"]) / 2) / 2
    reference = half_loop / (1 + half_loop)
    needed = (1 - limit) * reference / (1 - (1 - limit) * reference)
    clamp_slope = needed / half_loop
    sag = p["knee"] * clamp_slope ** 2
    return p["out_lo"] + sag, p["out_hi"] - sag


def window_response(p, vin):
    """Open loop of the behavioural model with INP at vin, whose window scales gm and so the gain."""
    scale = max(0, 1 - beyond_window(p, vin) / p["win_drop"])
    return lambda frequency: open_loop(dict(p, a0=p["a0"] * scale, gbw=p["gbw"] * scale), frequency)


def stand_in(name):
    """Parameters of an icmr stand-in: the window model's defaults with the named cell's own."""
    text = STAND_INS.read_text()
    card = re.search(r"^\.subckt opamp_gm_window .*?\n((?:\+.*\n)+)", text, re.M)[1]
    values = {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", card)}
    cell = re.search(rf"^\.subckt {name} .*\nxcore .* opamp_gm_window(.*)$", text, re.M)
    values.update({key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", cell[1])})
    return values


def stand_in_response(p, vin):
    """One pole, with gm scaled by INP's place against the window."""
    if vin < p["lo"]:
        scale = max(0, 1 - p["slope_lo"] * (p["lo"] - vin))
    elif vin > p["hi"]:
        scale = max(0, 1 - p["slope_hi"] * (vin - p["hi"]))
    else:
        scale = 1
    return lambda frequency: p["a0"] * scale / (1 + 1j * frequency * p["a0"] / p["gbw"])


def ugb_reading(response):
    """The unity-gain frequency as the icmr bench reads it: 20 points a decade from 100 kHz
    to 1 GHz, linear in frequency between the points around the first fall through 0 dB.
    None where the sweep holds no crossing."""
    grid = [1e5 * 10 ** (index / 20) for index in range(81)]
    gains = [20 * math.log10(abs(response(frequency))) if abs(response(frequency)) > 0 else -math.inf
             for frequency in grid]
    if gains[0] < 0 or gains[-1] >= 0:
        return None
    index = next(index for index in range(80) if gains[index] >= 0 > gains[index + 1])
    share = gains[index] / (gains[index] - gains[index + 1])
    return grid[index] + share * (grid[index + 1] - grid[index])


def icmr_walk(response_at, vcm=VCM, vdd=VDD, limit=0.1):
    """Edges and steps of the icmr bench in closed form: from vcm in 10 mV steps to each rail,
    stopping at the first step whose reading is more than limit off the one at vcm.
    Returns the last step inside on each side and every (step, reading) run."""
    reference = ugb_reading(response_at(vcm))
    edges, steps = [], []
    for direction in (-1, 1):
        inside, count = vcm, 0
        while True:
            count += 1
            vin = vcm + direction * count * 0.01
            vin = 0 if vin < 5e-4 else vdd if vin > vdd - 5e-4 else vin
            reading = ugb_reading(response_at(vin))
            steps.append((vin, reading))
            if reading is None or abs(reading / reference - 1) > limit:
                break
            inside = vin
            if vin in (0, vdd):
                break
        edges.append(inside)
    return edges, steps


def icmr_margin(response_at, steps, vcm=VCM, limit=0.1):
    """How near any step's reading came to the limit, as a fraction of the reference."""
    reference = ugb_reading(response_at(vcm))
    return min(abs(abs(reading / reference - 1) - limit) for _, reading in steps if reading is not None)


def icmr_steps(log):
    """(INP, MHz) of every step the bench ran, from its log; 0 MHz is no crossing."""
    return [(float(vin), float(mhz)) for vin, mhz in re.findall(r"(?m)^icmr: INP (\S+) V (\S+) MHz$", log)]


# decks

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("opamp_benches")
    return {bench: figures_of(folder / bench, bench) for bench in BENCHES}


def test_every_deck_is_written_for_signoff(tmp_path):
    paths = write_benches(tmp_path / "benches", vcm=0.6, cell="opamp2s_x", cl="1.5p", ibias="4u")
    assert [path.stem for path in paths] == list(BENCHES) == list(FIGURES)
    for path in paths:
        text = path.read_text()
        assert text.startswith("* opamp2s_x: ")
        assert text.rstrip().endswith(".end")
        assert not re.search(r"(?im)^\s*\.(lib|include|inc|temp)\b|^\s*\.param\s+vdd\b", text)
        # solver options only, KLU wherever ngspice allows it
        options = re.findall(r"(?im)^\s*\.options?\b.*$", text)
        assert options == [".options rshunt=1e12" if path.stem == "noise" else ".options klu rshunt=1e12"]
        assert "\n.param vcm = 0.6\n" in text
        # the reference is a parameter, so that a corner's params can move it
        assert "\n.param ibias = 4e-06\nibias vdd ibias {ibias}\n" in text
        assert "\ncl out 0 1.5e-12\n" in text
        assert re.search(r"(?m)^xdut inp (inn|out) out ibias vdd (0|vss) opamp2s_x$", text)


def test_every_figure_is_printed(measured):
    for bench in BENCHES:
        assert set(FIGURES[bench]) <= set(measured[bench])


def test_hspice_mode_reads_the_same(tmp_path, measured):
    # signoff runs the sky130 decks with ngbehavior=hsa
    for bench in BENCHES:
        figures = figures_of(tmp_path / bench, bench, behaviour="hsa")
        for name in FIGURES[bench]:
            assert figures[name] == pytest.approx(measured[bench][name], rel=1e-5), f"{bench}.{name}"


def test_openloop(measured):
    figures = measured["openloop"]
    ugb, margin = unity_gain(lambda f: open_loop(DEFAULTS, f))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(open_loop(DEFAULTS, 1.0))), abs=0.01)
    assert figures["ugb_mhz"] == pytest.approx(ugb / 1e6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1)


def test_openloop_gain_is_read_at_1_hz(tmp_path):
    # The first pole at 2 Hz takes 0.97 dB off the gain at 1 Hz. A 1 nF Cc keeps the
    # node's resistance at 80 Mohm, far under the benches' 1 Tohm rshunt.
    cells, p = variant("opamp_low_pole", gbw=2 * DEFAULTS["a0"], cc=1e-9)
    figures = figures_of(tmp_path, "openloop", cell="opamp_low_pole", cells=cells)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(open_loop(p, 1.0))), abs=0.01)
    assert 20 * math.log10(p["a0"]) - figures["gain_db"] == pytest.approx(0.969, abs=0.01)


def test_loop_phase_margin_of_two_poles(measured):
    ugb, margin = unity_gain(lambda f: open_loop(DEFAULTS, f, feedback=True))
    assert 55 < margin < 65
    assert measured["loop"]["pm_deg"] == pytest.approx(margin, abs=1)
    assert measured["loop"]["ugb_mhz"] == pytest.approx(ugb / 1e6, rel=0.005)


def test_loop_holds_with_finite_impedances(tmp_path):
    # 2k out and 5k from INN to ground, where a voltage injection alone reads about 10 deg high
    cells = (".subckt opamp_loaded inp inn out ibias vdd vss\n"
             "xcore inp inn core ibias vdd vss opamp2s\n"
             "rout core out 2k\n"
             "rin inn 0 5k\n"
             ".ends opamp_loaded\n")
    rin, rout, cl = 5e3, 2e3, 1e-12

    def loop(f):
        divider = rin / (rin + rout + 2j * math.pi * f * rin * rout * cl)
        return open_loop(DEFAULTS, f, feedback=True) * divider

    def voltage_injection(f):
        load = 1 / (2j * math.pi * f * cl)
        output = rout * load / (rout + load)
        return open_loop(DEFAULTS, f, feedback=True) * load / (rout + load) + output / rin

    ugb, margin = unity_gain(loop)
    assert abs(unity_gain(voltage_injection)[1] - margin) > 5
    figures = figures_of(tmp_path, "loop", cell="opamp_loaded", cells=cells, cl="1p")
    assert figures["pm_deg"] == pytest.approx(margin, abs=1)
    assert figures["ugb_mhz"] == pytest.approx(ugb / 1e6, rel=0.01)


def test_dc_offset_and_supply_current(measured):
    # +1.5 mV at the input less vcm/A0 from the finite gain
    assert measured["dc"]["vos_mv"] == pytest.approx((follower_out(DEFAULTS, VCM) - VCM) * 1e3, abs=0.002)
    assert measured["dc"]["vos_mv"] == pytest.approx(1.1835, abs=0.001)
    assert measured["dc"]["idd_ua"] == pytest.approx((1 + DEFAULTS["iq_ratio"]) * 5, rel=1e-4)


def test_supply_current_follows_the_reference(tmp_path):
    figures = figures_of(tmp_path, "dc", ibias="10u")
    assert figures["idd_ua"] == pytest.approx((1 + DEFAULTS["iq_ratio"]) * 10, rel=1e-4)


def test_cmrr(measured):
    kcm = coupling(DEFAULTS["cmrr"])
    assert measured["cmrr"]["cmrr_db"] == pytest.approx(20 * math.log10((1 + kcm / 2) / kcm), abs=0.01)


@pytest.mark.parametrize("changes, worse", [({}, "vdd"), ({"psrr_vdd": 90, "psrr_vss": 66}, "vss")])
def test_psrr_takes_the_worse_supply(tmp_path, measured, changes, worse):
    if changes:
        cells, p = variant("opamp_psrr", **changes)
        figures = figures_of(tmp_path, "psrr", cell="opamp_psrr", cells=cells)
    else:
        p, figures = DEFAULTS, measured["psrr"]
    differential = 1 + coupling(p["cmrr"]) / 2
    for supply in ("vdd", "vss"):
        hand = 20 * math.log10(differential / coupling(p[f"psrr_{supply}"]))
        assert figures[f"psrr_{supply}_db"] == pytest.approx(hand, abs=0.01)
    assert figures["psrr_db"] == figures[f"psrr_{worse}_db"]
    assert figures["psrr_db"] < min(figures["psrr_vdd_db"], figures["psrr_vss_db"]) + 1e-9


@pytest.mark.parametrize("gbw, tolerance", [(None, 0.002), (1e5, 0.002)])
def test_noise_of_the_input_resistor(tmp_path, measured, gbw, tolerance):
    # at 100 kHz the follower's gain falls inside the band, where the output noise would read 16 uV;
    # ngspice's own inoise_total would read 10% high there at 10 points a decade, the bench's integral does not
    if gbw:
        cells, _ = variant("opamp_narrow", gbw=gbw)
        figures = figures_of(tmp_path, "noise", cell="opamp_narrow", cells=cells)
    else:
        figures = measured["noise"]
    hand = math.sqrt(4 * BOLTZMANN * KELVIN * DEFAULTS["rnoise"] * (1e6 - 1)) * 1e6
    assert figures["vn_uvrms"] == pytest.approx(hand, rel=tolerance)


@pytest.mark.parametrize("changes, worse", [({}, "fall"), ({"irise": 7e-6, "ifall": 11e-6}, "rise")])
def test_slew_takes_the_worse_edge(tmp_path, measured, changes, worse):
    if changes:
        cells, p = variant("opamp_slew", **changes)
        figures = figures_of(tmp_path, "slew", cell="opamp_slew", cells=cells)
    else:
        p, figures = DEFAULTS, measured["slew"]
    rise, fall = slew_rates(p)
    assert figures["slew_rise_vus"] == pytest.approx(rise, rel=0.01)
    assert figures["slew_fall_vus"] == pytest.approx(fall, rel=0.01)
    assert figures["slew_vus"] == figures[f"slew_{worse}_vus"]


# The 5 ns step of the slew bench reads this 16 ns exponential edge 0.8% fast, where the
# 0.5 ns step it had before read it within 0.2%.
@pytest.mark.xfail(strict=True, reason="kadri:miss:slew_exponential_edge")
def test_slew_levels_are_20_and_80_percent(tmp_path):
    # without a current limit the edge is exponential, so 10% to 90% would read 16% lower
    cells, p = variant("opamp_linear_edge", gbw=10e6, f2=5e9, irise=1, ifall=1)
    figures = figures_of(tmp_path, "slew", cell="opamp_linear_edge", cells=cells)
    rise, fall = linear_slew_rates(p)
    assert (rise + fall) / 2 == pytest.approx(0.36 / (math.log(4) / (2 * math.pi * 10e6)) / 1e6, rel=0.01)
    assert figures["slew_rise_vus"] == pytest.approx(rise, rel=0.002)
    assert figures["slew_fall_vus"] == pytest.approx(fall, rel=0.002)


def test_slew_levels_hold_at_the_bench_step(tmp_path):
    # the same edge within the 1% that the bench step is chosen for, still far from the 16% of 10% to 90%
    cells, p = variant("opamp_linear_edge", gbw=10e6, f2=5e9, irise=1, ifall=1)
    figures = figures_of(tmp_path, "slew", cell="opamp_linear_edge", cells=cells)
    rise, fall = linear_slew_rates(p)
    assert figures["slew_rise_vus"] == pytest.approx(rise, rel=0.01)
    assert figures["slew_fall_vus"] == pytest.approx(fall, rel=0.01)


def test_settling_of_two_poles(measured):
    assert measured["settling"]["settle_ns"] == pytest.approx(settling_time(DEFAULTS), rel=0.01)


def test_settling_band_is_a_tenth_of_a_percent(tmp_path):
    # one pole in effect, so the time to the band is ln(1000) closed-loop time constants,
    # and a band of 0.09% or 0.11% lands about 1.5% away
    cells, p = variant("opamp_one_pole", gbw=10e6, f2=5e9)
    hand = settling_time(p)
    assert abs(settling_time(p, band=0.9e-3) / hand - 1) > 0.012
    assert abs(settling_time(p, band=1.1e-3) / hand - 1) > 0.012
    figures = figures_of(tmp_path, "settling", cell="opamp_one_pole", cells=cells)
    assert figures["settle_ns"] == pytest.approx(hand, rel=0.005)


def test_swing_of_the_output_clamps(measured):
    low, high = swing_edges(DEFAULTS)
    # the knee is far sharper than the 2 mV sweep step, so allow a step
    assert measured["swing"]["swing_lo_v"] == pytest.approx(low, abs=0.003)
    assert measured["swing"]["swing_hi_v"] == pytest.approx(high, abs=0.003)


def test_swing_gain_limit_is_one_percent(tmp_path):
    # at 46 dB the gain falls by 1% well inside a 0.2 V knee, and 0.5% or 2% land 20 mV or more away
    cells, p = variant("opamp_soft_clamp", a0=200, knee=0.2)
    low, high = swing_edges(p)
    for limit in (0.005, 0.02):
        assert abs(swing_edges(p, limit)[1] - high) > 0.02
    figures = figures_of(tmp_path, "swing", cell="opamp_soft_clamp", cells=cells)
    assert figures["swing_lo_v"] == pytest.approx(low, abs=0.001)
    assert figures["swing_hi_v"] == pytest.approx(high, abs=0.001)


def test_icmr_of_the_input_window(measured):
    (low, high), steps = icmr_walk(lambda vin: window_response(DEFAULTS, vin))
    assert DEFAULTS["win_lo"] - DEFAULTS["win_drop"] < low < DEFAULTS["win_lo"]
    assert DEFAULTS["win_hi"] < high < DEFAULTS["win_hi"] + DEFAULTS["win_drop"]
    assert icmr_margin(lambda vin: window_response(DEFAULTS, vin), steps) > 0.005
    assert measured["icmr"]["icmr_lo_v"] == pytest.approx(low, abs=1e-6)
    assert measured["icmr"]["icmr_hi_v"] == pytest.approx(high, abs=1e-6)


def run_stand_in(folder, name, **values):
    return run_bench(folder, "icmr", cell=name, cells=f".include {STAND_INS}\n", **values)


def test_icmr_edges_where_they_are_planted(tmp_path):
    p = stand_in("icmr_planted")
    planted = (p["lo"] - 0.1 / p["slope_lo"], p["hi"] + 0.1 / p["slope_hi"])
    assert planted == pytest.approx((0.525, 1.375))
    (low, high), steps = icmr_walk(lambda vin: stand_in_response(p, vin))
    assert (low, high) == pytest.approx((0.53, 1.37))
    assert icmr_margin(lambda vin: stand_in_response(p, vin), steps) > 0.004
    status, log, printed = run_stand_in(tmp_path, "icmr_planted")
    assert status == 0, log[-2000:]
    # the last step inside, less than a step in from the planted point
    assert printed["icmr_lo_v"] == pytest.approx(low, abs=1e-6) and 0 < low - planted[0] < 0.01
    assert printed["icmr_hi_v"] == pytest.approx(high, abs=1e-6) and 0 < planted[1] - high < 0.01
    # each sweep stops at its first step outside
    ran = icmr_steps(log)
    assert [vin for vin, _ in ran] == pytest.approx([vin for vin, _ in steps])
    for (_, mhz), (_, reading) in zip(ran, steps):
        assert mhz == pytest.approx(reading / 1e6, rel=1e-4)


@pytest.mark.parametrize("name", ["icmr_low_far", "icmr_high_far"])
def test_icmr_unequal_edges_in_either_order(tmp_path, name):
    p = stand_in(name)
    (low, high), steps = icmr_walk(lambda vin: stand_in_response(p, vin))
    assert icmr_margin(lambda vin: stand_in_response(p, vin), steps) > 0.004
    if name == "icmr_low_far":
        assert VCM - low > 2 * (high - VCM)
    else:
        assert high - VCM > 2 * (VCM - low)
    figures = figures_of(tmp_path, "icmr", cell=name, cells=f".include {STAND_INS}\n")
    assert figures["icmr_lo_v"] == pytest.approx(low, abs=1e-6)
    assert figures["icmr_hi_v"] == pytest.approx(high, abs=1e-6)


def test_icmr_limit_is_10_percent(tmp_path):
    # gm 9.9% down at 0.55 V and 10.1% down at 1.45 V, which the 20 points a decade read
    # as 9.85% and 10.06%: the first step is kept and the second is not, where a limit of
    # 9.8% or 10.2% would move an edge by a step
    p = stand_in("icmr_at_the_limit")

    def response_at(vin):
        return stand_in_response(p, vin)

    reference = ugb_reading(response_at(VCM))
    assert 0.9 < ugb_reading(response_at(0.55)) / reference < 0.902
    assert 0.898 < ugb_reading(response_at(1.45)) / reference < 0.9
    edges, _ = icmr_walk(response_at)
    assert edges == pytest.approx([0.55, 1.44])
    assert icmr_walk(response_at, limit=0.098)[0] == pytest.approx([0.56, 1.44])
    assert icmr_walk(response_at, limit=0.102)[0] == pytest.approx([0.55, 1.45])
    figures = figures_of(tmp_path, "icmr", cell="icmr_at_the_limit", cells=f".include {STAND_INS}\n")
    assert [figures["icmr_lo_v"], figures["icmr_hi_v"]] == pytest.approx(edges, abs=1e-6)


def test_icmr_counts_a_rise_as_leaving(tmp_path):
    p = stand_in("icmr_rising")
    (low, high), steps = icmr_walk(lambda vin: stand_in_response(p, vin))
    assert high == pytest.approx(1.29)
    assert ugb_reading(stand_in_response(p, 1.30)) > 1.1 * ugb_reading(stand_in_response(p, VCM))
    figures = figures_of(tmp_path, "icmr", cell="icmr_rising", cells=f".include {STAND_INS}\n")
    assert figures["icmr_lo_v"] == pytest.approx(low, abs=1e-6)
    assert figures["icmr_hi_v"] == pytest.approx(high, abs=1e-6)


def test_icmr_window_reaching_the_rails_prints_them(tmp_path):
    # a common mode off the 10 mV grid, so each sweep ends 5 mV short of its rail and then on it
    status, log, printed = run_stand_in(tmp_path, "icmr_wide", vcm=0.995)
    assert status == 0, log[-2000:]
    assert printed["icmr_lo_v"] == 0 and printed["icmr_hi_v"] == VDD
    ran = [vin for vin, _ in icmr_steps(log)]
    assert len(ran) == 100 + 81
    assert ran[98:100] == pytest.approx([0.005, 0]) and ran[-2:] == pytest.approx([1.795, VDD])


@pytest.mark.parametrize("name", ["icmr_dead_at_vcm", "icmr_too_fast"])
def test_icmr_without_a_crossing_at_the_bench_common_mode_fails(tmp_path, name):
    status, log, printed = run_stand_in(tmp_path, name)
    assert status != 0
    assert "Error: icmr: no unity-gain crossing from 100 kHz to 1 GHz at the bench common mode" in log
    assert not set(FIGURES["icmr"]) & set(printed)


def test_icmr_step_that_cannot_run_fails(tmp_path):
    # the window would reach 0 V, so a sweep that stopped at the failed step would pass for an edge
    status, log, printed = run_stand_in(tmp_path, "icmr_breaks")
    assert status != 0
    assert "Error: icmr: the AC run at INP 0.59 V did not finish" in log
    assert not set(FIGURES["icmr"]) & set(printed)


@pytest.mark.parametrize("vcm", [VDD, 2.0])
def test_icmr_common_mode_outside_the_supply_fails(tmp_path, vcm):
    status, log, printed = run_stand_in(tmp_path, "icmr_planted", vcm=vcm)
    assert status != 0
    assert re.search(r"Error: icmr: the bench common mode of \S+ V lies outside 0 V to VDD", log)
    assert not set(FIGURES["icmr"]) & set(printed)


def test_icmr_garbled_cell_fails(tmp_path):
    status, log, printed = run_bench(tmp_path, "icmr", cell="icmr_garbled",
                                     cells=f".include {Path(__file__).parent / 'cases/icmr_garbled.spice'}\n")
    assert status != 0 or re.search(r"(?m)^\s*Error", log)
    assert not set(FIGURES["icmr"]) & set(printed)


# bad input

@pytest.mark.parametrize("vcm", [None, math.nan, math.inf, -0.6, 0, "0.6", True])
def test_bad_common_mode_is_refused(tmp_path, vcm):
    with pytest.raises(KadriError, match="vcm"):
        render_bench("dc", vcm=vcm)
    with pytest.raises(KadriError, match="vcm"):
        write_benches(tmp_path / "benches", vcm=vcm)
    assert not (tmp_path / "benches").exists()


def test_missing_common_mode_is_refused():
    with pytest.raises(KadriError, match="vcm"):
        render_bench("loop")


@pytest.mark.parametrize("options, message", [
    ({"cl": "two pF"}, "cl"), ({"cl": "-2p"}, "cl"), ({"cl": "0"}, "cl"),
    ({"ibias": ""}, "ibias"), ({"ibias": "5u; .include x"}, "ibias"), ({"ibias": "5uF"}, "ibias"),
    ({"cell": "opamp 2s"}, "cell"), ({"cell": ""}, "cell"),
])
def test_bad_values_are_refused(options, message):
    with pytest.raises(KadriError, match=message):
        render_bench("slew", vcm=VCM, **options)


def test_values_may_carry_their_unit():
    text = render_bench("dc", vcm=VCM, cl="2pF", ibias="5uA")
    assert "\ncl out 0 2e-12\n" in text and "\n.param ibias = 5e-06\nibias vdd ibias {ibias}\n" in text


def test_unknown_bench_is_refused():
    with pytest.raises(KadriError, match="unknown op-amp bench 'offset'"):
        render_bench("offset", vcm=VCM)


# decks that must fail

DEAD = (".subckt opamp_dead inp inn out ibias vdd vss\n"
        "vbias ibias vss 0.5\n"
        "rout out 0 1k\n"
        ".ends opamp_dead\n")
RINGING = (".subckt opamp_ringing inp inn out ibias vdd vss\n"
           "vbias ibias vss 0.5\n"
           "bout out 0 v = v(inp) + 0.02 * sin(3.1415926 * 1e7 * time)\n"
           ".ends opamp_ringing\n")


@pytest.mark.parametrize("bench", [bench for bench in BENCHES if bench != "dc"])
def test_dead_cell_prints_no_figure(tmp_path, bench):
    status, log, printed = run_bench(tmp_path, bench, cell="opamp_dead", cells=DEAD)
    assert not set(FIGURES[bench]) & set(printed)
    assert status != 0 or re.search(r"(?m)^\s*Error", log)


@pytest.mark.parametrize("bench, cell, cells", [
    ("settling", "opamp_ringing", RINGING),
    ("slew", "opamp_stuck", variant("opamp_stuck", irise=1e-9, ifall=1e-9)[0]),
    ("openloop", "opamp_low_gain", variant("opamp_low_gain", a0=0.5)[0]),
    ("loop", "opamp_low_gain", variant("opamp_low_gain", a0=0.5)[0]),
    ("icmr", "opamp_low_gain", variant("opamp_low_gain", a0=0.5)[0]),
    ("swing", "opamp_wide", variant("opamp_wide", win_lo=-5, win_hi=5, out_lo=-5, out_hi=5)[0]),
])
def test_failed_measure_prints_no_figure(tmp_path, bench, cell, cells):
    status, log, printed = run_bench(tmp_path, bench, cell=cell, cells=cells)
    assert not set(FIGURES[bench]) & set(printed)
    assert status != 0 or re.search(r"(?m)^\s*Error", log)
