from pathlib import Path

import pytest

from kadri.errors import KadriError
from kadri.spice.resistors import count, main

SMALL = Path(__file__).parent / "cases/resistors_small.spice"


def test_counts_per_net_of_the_small_case():
    # counted from the case's lines: R1 to R4 on VSS, R5 and r6 on VDD, R7 on OUT, R8 across
    assert count(SMALL) == {"VSS": (4, 1), "VDD": (2, 1), "OUT": (1, 0), "OUT-VDD": (1, 1)}


def test_a_resistor_just_past_1_mohm_is_large_and_one_at_it_is_not(tmp_path):
    netlist = tmp_path / "edge.spice"
    netlist.write_text(".subckt edge A\nR1 A A__n1 1.000001meg\nR2 A A__n1 1meg\nR3 A A__n2 999999.9\n.ends\n")
    assert count(netlist) == {"A": (3, 1)}


def test_nets_are_listed_by_count_whichever_comes_first(tmp_path):
    few_first = tmp_path / "few_first.spice"
    few_first.write_text(".subckt c A B\nR1 A A__n1 1\nR2 B B__n1 1\nR3 B B__n2 1\n.ends\n")
    many_first = tmp_path / "many_first.spice"
    many_first.write_text(".subckt c A B\nR2 B B__n1 1\nR3 B B__n2 1\nR1 A A__n1 1\n.ends\n")
    assert list(count(few_first)) == list(count(many_first)) == ["B", "A"]


@pytest.mark.parametrize("line", ["R1 VSS VSS__n1", "R1 VSS VSS__n1 twelve", "R1 VSS VSS__n1 1.2.3"])
def test_a_garbled_resistor_fails(tmp_path, line, capsys):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt g VSS\n{line}\n.ends\n")
    with pytest.raises(KadriError, match="garbled.spice:2"):
        count(netlist)
    assert main([str(netlist)]) == 2
    assert "garbled.spice:2" in capsys.readouterr().err


def test_a_missing_or_empty_netlist_fails(tmp_path):
    assert main([str(tmp_path / "none.spice")]) == 2
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert main([str(empty)]) == 2


def test_the_table_sums_every_net(capsys):
    assert main([str(SMALL)]) == 0
    last = capsys.readouterr().out.splitlines()[-1].split()
    assert last == ["all", "8", "3"]
