"""The figures the datasheet and the model take from the benches, against hand values of the
behavioural stand-in of tests/cases/behavioural_opamp.spice."""

import math

import pytest

from test_opamp_benches import BOLTZMANN, DEFAULTS, KELVIN, coupling, figures_of, open_loop, variant

# a supply path through a 1 kHz high pass with a gain of 10 into the core's VDD pin
HIGH_PASS = """.subckt opamp_hp inp inn out ibias vdd vss
xcore inp inn out ibias vddh vss opamp2s
chp vdd hp 1u
rhp hp 0 {1 / (6.283185307179586 * 1e3 * 1e-6)}
bvddh vddh 0 v = 1.8 + 10 * v(hp)
.ends opamp_hp
"""


def test_openloop_minus_3_db_frequency(tmp_path):
    figures = figures_of(tmp_path, "openloop")
    dc = abs(open_loop(DEFAULTS, 0))
    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(open_loop(DEFAULTS, middle)) > dc / math.sqrt(2) else (low, middle)
    assert figures["f3db_hz"] == pytest.approx(low, rel=0.005)
    # a single pole puts it at gbw / a0
    assert figures["f3db_hz"] == pytest.approx(DEFAULTS["gbw"] / DEFAULTS["a0"], rel=0.01)


def test_reference_pin_voltage(tmp_path):
    figures = figures_of(tmp_path, "dc")
    assert figures["vbias_v"] == pytest.approx(0.5, abs=1e-6)


def test_noise_density_at_1_khz(tmp_path):
    figures = figures_of(tmp_path, "noise")
    hand = math.sqrt(4 * BOLTZMANN * KELVIN * DEFAULTS["rnoise"]) * 1e9
    assert figures["vn_1k_nvhz"] == pytest.approx(hand, rel=0.002)


def test_psrr_at_1_khz_of_flat_rejections(tmp_path):
    figures = figures_of(tmp_path, "psrr")
    assert figures["psrr_1k_db"] == pytest.approx(figures["psrr_vdd_db"], abs=0.01)


@pytest.mark.parametrize("changes", [{}, {"psrr_vss": 50}])
def test_psrr_at_1_khz_takes_the_worse_supply_there(tmp_path, changes):
    # The high pass makes VDD the worse supply at 1 kHz and the better one at 1 Hz. With
    # psrr_vss at 50 dB VSS is the worse at both.
    _, p = variant("unused", **changes)
    cells = HIGH_PASS.replace("opamp2s\n", "opamp2s " + " ".join(f"{k}={v:g}" for k, v in changes.items()) + "\n")
    figures = figures_of(tmp_path, "psrr", cell="opamp_hp", cells=cells)
    differential = 1 + coupling(p["cmrr"]) / 2

    def rejection(supply, frequency):
        through = coupling(p[f"psrr_{supply}"])
        if supply == "vdd":
            ratio = 1j * frequency / 1e3
            through *= abs(10 * ratio / (1 + ratio))
        return 20 * math.log10(differential / through)

    assert figures["psrr_vdd_db"] == pytest.approx(rejection("vdd", 1), abs=0.01)
    assert figures["psrr_vss_db"] == pytest.approx(rejection("vss", 1), abs=0.01)
    at_1k = min(rejection("vdd", 1e3), rejection("vss", 1e3))
    assert figures["psrr_1k_db"] == pytest.approx(at_1k, abs=0.01)
    assert figures["psrr_db"] == pytest.approx(min(rejection("vdd", 1), rejection("vss", 1)), abs=0.01)
