import dataclasses
import math
import os
import statistics

import pytest

from kadri.blocks.opamp2s.benches import FIGURES, render_bench
from kadri.blocks.opamp2s.design import load_design
from kadri.blocks.opamp2s.netlist import render_netlist
from kadri.kits import get_kit
from kadri.sim import sample_seed
from kadri.spice.runner import Run, run_many, run_one
from kadri.study.corners import crossing, crossings

SAMPLES = 40
SEED = 11


class Sized:
    """A committed design point with its predictions and its own bench runs. A bench at a
    corner runs once, however many tests read it."""

    def __init__(self, at_every_corner, folder):
        self.kit = at_every_corner.kit
        self.design = load_design(self.kit)
        # the schematic carries no wiring, so the predictions are made without it
        self.design.wiring = {}
        self.folder = folder
        self.netlist = folder / "opamp2s.spice"
        self.netlist.write_text(render_netlist(self.design, self.kit))
        self.predicted = at_every_corner.predicted(wiring=False)
        self.figures = {}

    def corner(self, name):
        if any(corner.name == name for corner in self.kit.corners):
            return self.kit.corner(name)
        return crossing(self.kit, name)

    def run(self, bench, corner, mismatch=False, seed=None, tag="", vcm=None):
        deck = render_bench(bench, vcm=self.design.vcm if vcm is None else vcm, cl=self.design.cl,
                            ibias=self.design.ibias)
        return Run(name=f"{corner}/{bench}{tag}", folder=self.folder / corner / f"{bench}{tag}", deck=deck,
                   kit=self.kit, corner=self.corner(corner), mismatch=mismatch, seed=seed,
                   netlist=self.netlist, expect=FIGURES[bench])

    def bench(self, bench, corner):
        if (bench, corner) not in self.figures:
            result = run_one(self.run(bench, corner))
            assert result.ok, f"{bench} at {corner} failed: {result.error}"
            self.figures[bench, corner] = result.figures
        return self.figures[bench, corner]


@pytest.fixture(scope="module", params=["sky130", "ihp-sg13g2"])
def sized(request, tmp_path_factory, at_every_corner):
    return Sized(at_every_corner(request.param), tmp_path_factory.mktemp(request.param))


def test_r1_loop_unity_gain_frequency_at_ss_hot(sized):
    measured = sized.bench("loop", "ss_hot")["ugb_mhz"]
    predicted = sized.predicted["ss_hot"]["ugb_mhz"]
    assert abs(predicted / measured - 1) <= 0.15, (predicted, measured)


def test_r2_phase_margin_at_ff_cold(sized):
    measured = sized.bench("loop", "ff_cold")["pm_deg"]
    predicted = sized.predicted["ff_cold"]["pm_deg"]
    assert abs(predicted - measured) <= 5, (predicted, measured)


@pytest.mark.parametrize("corner", ["ss_hot", "tt_cold_low", "sf_cold_low"])
def test_r3_cmrr_at_ss_hot_and_the_cold_crossings(sized, corner):
    measured = sized.bench("cmrr", corner)["cmrr_db"]
    predicted = sized.predicted[corner]["cmrr_db"]
    assert abs(predicted - measured) <= 6, (predicted, measured)


def test_r4_gain_at_ss_hot(sized):
    measured = sized.bench("openloop", "ss_hot")["gain_db"]
    predicted = sized.predicted["ss_hot"]["gain_db"]
    assert abs(predicted - measured) <= 3, (predicted, measured)


def test_r5_offset_sigma_of_40_samples(sized):
    runs = [sized.run("dc", "tt", mismatch=True, seed=sample_seed(SEED, index), tag=f"_{index}")
            for index in range(1, SAMPLES + 1)]
    results = run_many(runs, jobs=len(os.sched_getaffinity(0)))
    failed = [result.name for result in results if not result.ok]
    assert not failed, failed
    measured = statistics.stdev(result.figures["vos_mv"] for result in results)
    predicted = sized.predicted["tt"]["vos_sigma_mv"]
    assert abs(predicted / measured - 1) <= 0.30, (predicted, measured)


def _narrowest(sized):
    return min(sized.predicted, key=lambda name: sized.predicted[name]["icmr_hi_v"] - sized.predicted[name]["icmr_lo_v"])


def test_r6_window_top_at_the_narrowest_corner(sized, request):
    if sized.kit.name == "ihp-sg13g2":
        # 0.895 V against 0.840 V predicted at ss_hot: M2 reaches the model's VDSAT near
        # 0.86 V, and the unity-gain frequency holds within 10% for 35 mV more
        request.node.add_marker(pytest.mark.xfail(strict=True, reason="kadri:miss:icmr_top_edge"))
    corner = _narrowest(sized)
    measured = sized.bench("icmr", corner)["icmr_hi_v"]
    assert abs(sized.predicted[corner]["icmr_hi_v"] - measured) <= 0.05, (corner, measured)


def test_r6_window_bottom_at_the_narrowest_corner(sized, request):
    if sized.kit.name == "ihp-sg13g2":
        # 0.465 V against 0.592 V predicted at ss_hot: the tail runs in strong inversion
        # (VDSAT 0.30 V), so its current has fallen only 11% at a VDS of 0.21 V
        request.node.add_marker(pytest.mark.xfail(strict=True, reason="kadri:miss:icmr_low_edge"))
    corner = _narrowest(sized)
    measured = sized.bench("icmr", corner)["icmr_lo_v"]
    assert abs(sized.predicted[corner]["icmr_lo_v"] - measured) <= 0.05, (corner, measured)


def test_slew_stretch_row_at_ss_hot(sized):
    # a stretch row, so signoff only prints it; a miss is listed here instead
    assert sized.bench("slew", "ss_hot")["slew_vus"] >= 10


def test_window_top_at_sf_cold_low_against_the_icmr_bench(sized):
    """The predicted top edge at each kit's own sf_cold_low (1.62 V on sky130, 1.08 V on
    ihp-sg13g2) against the icmr bench, where the open-loop unity-gain frequency leaves
    10% of its value at the bench common mode, in 10 mV steps."""
    measured = sized.bench("icmr", "sf_cold_low")["icmr_hi_v"]
    predicted = sized.predicted["sf_cold_low"]["icmr_hi_v"]
    assert abs(predicted - measured) <= 0.05, (predicted, measured)


def test_a_reference_corner_moves_the_supply_current(sized):
    base = sized.bench("dc", "tt")["idd_ua"]
    moved = run_one(sized.run("dc", "ff_cold_ref_high"))
    assert moved.ok, moved.error
    cold = sized.bench("dc", "ff_cold")["idd_ua"]
    assert 1.18 <= moved.figures["idd_ua"] / cold <= 1.20, (moved.figures["idd_ua"], cold, base)


def test_predictions_cover_every_corner_and_crossing(sized):
    assert set(sized.predicted) == ({corner.name for corner in sized.kit.corners}
                                    | {corner.name for corner in crossings(sized.kit)})
    for figures in sized.predicted.values():
        assert math.isfinite(figures["pm_deg"]) and figures["ugb_mhz"] > 0


@pytest.mark.parametrize("bench, corner, figure, low, high", [
    ("loop", "ss_hot_ref_low", "ugb_mhz", 10, None),
    ("dc", "ff_cold_ref_high", "idd_ua", None, 120),
])
def test_the_reference_crossings_hold_their_rows(sized, bench, corner, figure, low, high):
    value = sized.bench(bench, corner)[figure]
    assert (low is None or value >= low) and (high is None or value <= high), value


def _with_wiring(sized, caps):
    """The schematic with a wiring table as capacitors on its nodes, as the loop model takes it."""
    lines = []
    for key, value in caps.items():
        first, _, second = key.partition("-")
        name = key.replace("-", "_")
        lines.append(f"Cwiring_{name} {first} {second or 'VSS'} {value:.6e}")
    text = sized.netlist.read_text()
    assert text.count(".ends opamp2s") == 1
    path = sized.folder / "opamp2s_wired.spice"
    path.write_text(text.replace(".ends opamp2s", "\n".join(lines) + "\n.ends opamp2s"))
    return path


@pytest.fixture(scope="module")
def estimated(tmp_path_factory, at_every_corner):
    """The committed ihp-sg13g2 design point with the wiring estimate of its own floorplan."""
    from kadri.blocks.opamp2s.wiring import estimate
    sized = Sized(at_every_corner("ihp-sg13g2"), tmp_path_factory.mktemp("estimated"))
    return sized, _with_wiring(sized, estimate(sized.design, sized.kit))


HOT_LOW_RCLOW = [f"{process}_hot_low_rclow" for process in ("tt", "ss", "sf", "fs", "ff")]


@pytest.mark.parametrize("corner", ["ff_cold", *HOT_LOW_RCLOW])
def test_c1_x2_phase_margin_with_the_floorplan_wiring(estimated, corner):
    """C1 and X2: the loop bench at ff_cold and hot at low supply with low R and
    C, on the schematic with the floorplan's wiring, holds the phase-margin row."""
    sized, netlist = estimated
    run = sized.run("loop", corner, tag="_wired")
    result = run_one(dataclasses.replace(run, netlist=netlist))
    assert result.ok, result.error
    assert result.figures["pm_deg"] >= 60, result.figures
