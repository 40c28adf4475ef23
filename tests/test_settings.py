import math

import pytest

from kadri.blocks.opamp2s.settings import (apply, main, parse_setting, run_trial, share_of_tolerance, solver_notes,
                                           splice, study, table, within)
from kadri.errors import KadriError

AC_DECK = """* loop
.options rshunt=1e12
vdd vdd 0 1.8
.control
ac dec 40 1 10g
let a = 1
AC DEC 40 1 10g
noise v(out) vinp dec 100 1 1meg
.endc
.end
"""

TRAN_DECK = """* slew
.options klu rshunt=1e12
.control
tran 0.5n 1.2u 0 0.5n
.endc
.end
"""

# a run deck as signoff writes it: header, cells, the bench without comments, its parameters
RUN_DECK = """* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.include cells.spice
.options rshunt=1e12
r1 vdd mid 1k
r2 mid 0 {rlow}
vdd vdd 0 {vdd}
.control
op
let mid_v = v(mid)
let idd_ua = -i(vdd) * 1e6
print mid_v idd_ua
.endc
.param rlow=3k
.end
"""


# tolerances

@pytest.mark.parametrize("name, reference, value, inside", [
    ("gain_db", 73.0, 73.1, True), ("gain_db", 73.0, 72.89, False), ("gain_db", 73.0, 73.11, False),
    ("pm_deg", 60.0, 59.9, True), ("pm_deg", 60.0, 60.11, False), ("pm_deg", 60.0, 59.89, False),
    ("ugb_mhz", 20.0, 20.2, True), ("ugb_mhz", 20.0, 19.79, False), ("ugb_mhz", 20.0, 20.21, False),
    ("vos_mv", -0.112, -0.1216, True), ("vos_mv", -0.112, -0.1021, True),
    ("vos_mv", -0.112, -0.1221, False), ("vos_mv", -0.112, -0.1019, False),
    ("idd_ua", 92.0, 92.92, True), ("idd_ua", 92.0, 92.93, False), ("idd_ua", 92.0, 91.07, False),
])
def test_figures_move_by_their_unit(name, reference, value, inside):
    assert within(name, reference, value) is inside
    assert share_of_tolerance(name, reference, value) == pytest.approx(share_of_tolerance(name, value, reference),
                                                                      rel=0.03)


def test_a_zero_reference_allows_no_relative_move():
    assert within("idd_ua", 0.0, 0.0)
    assert not within("idd_ua", 0.0, 1e-9)
    assert math.isinf(share_of_tolerance("idd_ua", 0.0, 1e-9))


def test_an_offset_moves_by_hundredths_of_a_millivolt_about_zero():
    # 1% of the systematic_offset row's 1 mV, whatever the offset itself
    assert within("vos_mv", 0.0, 0.0099)
    assert not within("vos_mv", 0.0, 0.0101)


# rewriting

def test_points_set_every_decade_sweep():
    text = apply(AC_DECK, points="20")
    assert "ac dec 20 1 10g" in text and "AC DEC 20 1 10g" in text
    assert "noise v(out) vinp dec 20 1 1meg" in text
    assert apply(AC_DECK, points="20", stop="1g").lower().count("ac dec 20 1 1g") == 2


def test_step_sets_print_and_maximum_step():
    assert "tran 2n 1.2u 0 2n" in apply(TRAN_DECK, step="2n")


def test_solver_is_switched_on_the_options_line():
    assert ".options klu rshunt=1e12\n" in apply(AC_DECK, klu=True)
    assert ".options rshunt=1e12\n" in apply(TRAN_DECK, klu=False)
    assert apply(TRAN_DECK, klu=True) == TRAN_DECK
    assert apply(".options klu\n", klu=False) == ".options\n"
    header = ".option seed=1\n.option klu\n"
    assert apply(header + AC_DECK, klu=True).startswith(".option seed=1\n.option\n* loop\n.options klu rshunt=1e12\n")
    assert apply(header + TRAN_DECK, klu=False).startswith(".option seed=1\n.option\n* slew\n.options rshunt=1e12\n")


@pytest.mark.parametrize("deck, setting, message", [
    (TRAN_DECK, {"points": "20"}, "no sweep by decades"),
    (TRAN_DECK, {"stop": "1g"}, "no ac sweep"),
    (AC_DECK, {"step": "1n"}, "no tran line"),
    ("* bare\n.end\n", {"klu": True}, "no .options line"),
    (AC_DECK, {"points": "twenty"}, "SPICE number"),
    (AC_DECK, {"points": "20; .include x"}, "SPICE number"),
    (AC_DECK, {"points": "."}, "SPICE number"),
    (TRAN_DECK, {"step": "1n 1u"}, "SPICE number"),
])
def test_a_setting_without_its_line_fails(deck, setting, message):
    with pytest.raises(KadriError, match=message):
        apply(deck, **setting)


def test_settings_are_parsed():
    assert parse_setting("base") == {}
    assert parse_setting("points=20, stop=1g") == {"points": "20", "stop": "1g"}
    assert parse_setting("klu=0") == {"klu": False}


@pytest.mark.parametrize("text", ["points", "points=", "speed=2", "klu=yes", "points=20,points=10", ""])
def test_garbled_settings_fail(text):
    with pytest.raises(KadriError):
        parse_setting(text)


def test_splice_keeps_the_header_and_the_parameters():
    bench = "* title\n* a comment\n.options klu\nr1 vdd mid 2k\n.control\nop\n.endc\n.end\n"
    text = splice(RUN_DECK, bench)
    assert text.startswith("* run at tt, 1.8 V, 27 C\n.temp 27\n.param vdd=1.8\n.include cells.spice\n"
                           "* a comment\n.options klu\nr1 vdd mid 2k\n")
    assert text.endswith(".endc\n.param rlow=3k\n.end\n")
    assert "* title" not in text


@pytest.mark.parametrize("run_deck, bench", [("* no header\n.end\n", "* t\n.control\n.endc\n"),
                                             (RUN_DECK, "* t\nr1 a 0 1\n.end\n")])
def test_splice_of_a_foreign_deck_fails(run_deck, bench):
    with pytest.raises(KadriError):
        splice(run_deck, bench)


def test_solver_notes_count_each_stepping():
    log = "\n".join(["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                     "Note: Starting true gmin stepping", "Note: True gmin stepping completed",
                     "Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                     "Note: Starting true gmin stepping", "Note: True gmin stepping completed",
                     "Using KLU as Direct Linear Solver", "Using KLU as Direct Linear Solver"])
    assert solver_notes(log) == ("KLU", "dynamic gmin failed x2, true gmin completed x2")
    assert solver_notes("Using SPARSE 1.3 as Direct Linear Solver\n") == ("SPARSE", "")


# runs

@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "sim" / "spec" / "divider" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(RUN_DECK)
    (folder / "cells.spice").write_text("* no cells\n")
    (tmp_path / "sim" / "spice").mkdir()
    (tmp_path / "sim" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def test_a_trial_runs_in_a_copy_of_the_folder(run_folder, tmp_path):
    trial = run_trial("base", run_folder, RUN_DECK, tmp_path / "trial")
    assert trial.ok, trial.error
    assert trial.figures["mid_v"] == pytest.approx(1.35, rel=1e-6)
    assert trial.figures["idd_ua"] == pytest.approx(450, rel=1e-6)
    assert trial.solver == "SPARSE"
    assert trial.wall > 0 and trial.cpu > 0
    assert (tmp_path / "trial" / ".spiceinit").is_file()
    assert not (run_folder / "run.log").exists()


def test_settings_are_tried_against_the_reference(run_folder, tmp_path):
    bench = tmp_path / "other.sp"
    bench.write_text("* other\n.options rshunt=1e12\nr1 vdd mid 3k\nr2 mid 0 {rlow}\nvdd vdd 0 {vdd}\n"
                     ".control\nop\nlet idd_ua = -i(vdd) * 1e6\nprint idd_ua\n.endc\n.end\n")
    trials = study("dc", run_folder, [{}, {"klu": True}], tmp_path / "runs", decks=[bench])
    assert [trial.label for trial in trials] == ["base", "klu=True", "other.sp"]
    assert [trial.solver for trial in trials] == ["SPARSE", "KLU", "SPARSE"]
    assert trials[2].figures["idd_ua"] == pytest.approx(300, rel=1e-6)
    rows = table("dc", trials).splitlines()
    assert rows[0].startswith("| setting | idd_ua | vos_mv | vbias_v | moved |")
    # the dc bench's vos_mv and vbias_v are not printed by this deck, so no row may read as within
    assert all("| missing |" in row for row in rows[2:])
    assert "within" not in "\n".join(rows)


@pytest.mark.parametrize("deck, message", [
    (RUN_DECK.replace("op\n", "op\nlet x = nosuch\n"), "nosuch"),
    (RUN_DECK.replace("print mid_v idd_ua", "quit 3"), "exit status 3"),
    (RUN_DECK.replace("print mid_v idd_ua", "echo quiet"), "no figure"),
    (RUN_DECK.replace("let mid_v = v(mid)", "let mid_v = 1/0"), "not a finite number"),
])
def test_a_bad_trial_fails(run_folder, tmp_path, deck, message):
    trial = run_trial("bad", run_folder, deck, tmp_path / "trial")
    assert not trial.ok
    assert message in trial.error or "Error" in trial.error, trial.error
    assert trial.figures == {}


def test_a_folder_without_its_deck_or_start_up_file_fails(run_folder, tmp_path):
    (tmp_path / "sim" / "spice" / ".spiceinit").unlink()
    assert "no .spiceinit" in run_trial("base", run_folder, RUN_DECK, tmp_path / "trial").error
    assert "holds no run.sp" in run_trial("base", tmp_path, RUN_DECK, tmp_path / "trial").error
    with pytest.raises(KadriError, match="holds no run.sp"):
        study("dc", tmp_path, [], tmp_path / "runs")


def test_the_command_fails_when_a_figure_is_missing(run_folder, tmp_path, capsys):
    assert main([str(run_folder), "--bench", "dc", "--out", str(tmp_path / "runs")]) == 1
    assert "| base |" in capsys.readouterr().out
    assert main([str(run_folder), "--bench", "dc", "--try", "speed=2", "--out", str(tmp_path / "runs")]) == 1
    assert "speed=2" in capsys.readouterr().err
