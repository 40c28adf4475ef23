import re
from pathlib import Path

import pytest

from kadri.blocks.opamp2s.benches import BENCHES, FIGURES, render_bench, write_benches
from kadri.blocks.opamp2s.design import load_design
from kadri.blocks.opamp2s.netlist import render_netlist
from kadri.blocks.opamp2s.settings import compared, deck_before, moved_text, within
from kadri.kits import get_kit
from kadri.sim import free_cores
from kadri.spice.runner import Run, run_many

BEFORE = Path(__file__).parent / "cases" / "benches_before"
KITS = ("sky130", "ihp-sg13g2")
OPTIONS = re.compile(r"(?im)^\s*\.options?\b(.*)$")


def spice_lines(deck):
    """The lines ngspice acts on: no title, comments or blank lines."""
    return [line.strip() for line in deck.splitlines()[1:] if line.strip() and not line.lstrip().startswith("*")]


# solver

@pytest.mark.parametrize("kit_name", KITS)
def test_every_bench_but_noise_selects_klu(kit_name, tmp_path):
    kit = get_kit(kit_name)
    design = load_design(kit)
    paths = write_benches(tmp_path, vcm=design.vcm, cl=design.cl, ibias=design.ibias)
    assert sorted(path.stem for path in paths) == sorted(BENCHES)
    for path in paths:
        text = path.read_text()
        options = OPTIONS.findall(text)
        assert options, f"{path.name} has no .options line"
        words = [word.lower() for line in options for word in line.split()]
        # ngspice refuses a noise analysis under KLU
        assert ("klu" in words) is (path.stem != "noise"), path.name
        assert "sparse" not in words, path.name
        assert not re.search(r"(?im)^\s*option\s", text), f"{path.name} switches the solver in its control section"


def test_the_decks_before_are_kept_whole():
    for bench in BENCHES:
        text = (BEFORE / f"{bench}.sp.j2").read_text()
        assert text.startswith("{# The opamp2s bench deck before "), bench
        assert text.rstrip().endswith(".end"), bench


# figures against the decks before

# The comparison of every bench is a recorded run (doc/bench_settings.py writes
# doc/study/bench_settings.md). The benches whose figures moved too far are listed misses,
# and only they are run here, each with its deck before and its deck now.
MISSES = {
    # the unity-gain frequency climbs to within 0.4% of its 10% limit near 1.35 V, and the
    # operating points of the KLU deck, started from OUT at the common mode, scatter it by
    # that much, so the top edge reads 1.325 V against 1.505 V
    ("sky130", "icmr"): "kadri:miss:sky130_icmr_top_settings",
    # on the design resized for its wiring the 5 ns step moves the rising edge by 1.1%
    ("ihp-sg13g2", "slew"): "kadri:miss:sg13g2_slew_step",
    # on the design resized for its wiring KLU moves the CMRR at tt by 0.41 dB
    ("ihp-sg13g2", "cmrr"): "kadri:miss:sg13g2_cmrr_klu",
}


def decks_of(kit_name):
    kit = get_kit(kit_name)
    design = load_design(kit)
    return kit, design, {(age, bench): deck for bench in BENCHES for age, deck in (
        ("before", deck_before(bench, design, BEFORE)),
        ("now", render_bench(bench, vcm=design.vcm, cl=design.cl, ibias=design.ibias)))}


@pytest.mark.parametrize("kit_name", KITS)
def test_every_deck_has_changed(kit_name):
    _, _, decks = decks_of(kit_name)
    unchanged = {bench for bench in BENCHES if spice_lines(decks["before", bench]) == spice_lines(decks["now", bench])}
    assert unchanged == set()


@pytest.fixture(scope="module")
def missed(tmp_path_factory):
    """Both decks of every listed miss at tt on its kit's schematic."""
    runs = []
    for kit_name, bench in MISSES:
        kit, design, decks = decks_of(kit_name)
        folder = tmp_path_factory.mktemp(f"{kit.short}_{bench}")
        netlist = folder / "opamp2s.spice"
        netlist.write_text(render_netlist(design, kit))
        for age in ("before", "now"):
            runs.append(Run(f"{kit_name}/{age}/{bench}", folder / age, decks[age, bench], kit, kit.corner("tt"),
                            netlist=netlist, expect=FIGURES[bench] if age == "now" else compared(bench)))
    return {run.name: result for run, result in zip(runs, run_many(runs, min(2, free_cores())))}


@pytest.mark.parametrize("kit_name, bench", [
    pytest.param(kit_name, bench, marks=pytest.mark.xfail(strict=True, reason=reason))
    for (kit_name, bench), reason in MISSES.items()])
def test_figures_read_as_before(missed, kit_name, bench):
    before, now = missed[f"{kit_name}/before/{bench}"], missed[f"{kit_name}/now/{bench}"]
    assert before.ok, f"{bench} before: {before.error}"
    assert now.ok, f"{bench} now: {now.error}"
    moved = {name: moved_text(name, before.figures[name], now.figures[name]) for name in compared(bench)}
    assert all(within(name, before.figures[name], now.figures[name]) for name in compared(bench)), moved


def test_the_recorded_run_holds_every_figure_and_only_the_listed_misses_moved():
    text = (Path(__file__).resolve().parent.parent / "doc" / "study" / "bench_settings.md").read_text()
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 7 and cells[0] in ("sky130", "sg13g2"):
            rows[cells[0], cells[1], cells[2]] = cells[6]
    expected = {(get_kit(kit_name).short, bench, name) for kit_name in KITS for bench in BENCHES
                for name in compared(bench)}
    assert set(rows) == expected
    moved = {(short, bench) for (short, bench, _), result in rows.items() if result != "within"}
    assert moved == {(get_kit(kit_name).short, bench) for kit_name, bench in MISSES}
