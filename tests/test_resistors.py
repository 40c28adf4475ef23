from pathlib import Path

import pytest

from kadri.errors import KadriError
from kadri.spice.resistors import count, main, split_without_large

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


def test_the_small_case_falls_apart_where_only_a_large_resistor_joins(capsys):
    # OUT reaches its pieces only through R8 (1 Gohm), and VDD__label1xt4 only through r6 and R8
    assert split_without_large(SMALL) == {"OUT": 2, "VDD": 2}
    assert main(["--split", str(SMALL)]) == 1
    assert "OUT falls into 2 pieces" in capsys.readouterr().out


@pytest.mark.parametrize("value, pieces", [("1meg", {}), ("1.000001meg", {"A": 2})])
def test_a_lone_path_just_past_1_mohm_splits_its_net(tmp_path, value, pieces):
    netlist = tmp_path / "lone.spice"
    netlist.write_text(f".subckt lone A\nX1 A__t1 A A A sky130_fd_pr__nfet_01v8 w=0.5 l=1\nR1 A A__t1 {value}\n.ends\n")
    assert split_without_large(netlist) == pieces


def test_a_large_resistor_beside_a_small_one_is_a_parallel_path(tmp_path, capsys):
    netlist = tmp_path / "parallel.spice"
    netlist.write_text(".subckt p A\nX1 A__t1 A A A sky130_fd_pr__nfet_01v8 w=0.5 l=1\n"
                       "R1 A A__t1 5e9\nR2 A__t1 A__n1 10\nR3 A__n1 A 20\n.ends\n")
    assert split_without_large(netlist) == {}
    assert main(["--split", str(netlist)]) == 0
    assert "every net hangs together" in capsys.readouterr().out


def test_a_device_line_without_nodes_fails(tmp_path):
    netlist = tmp_path / "device.spice"
    netlist.write_text(".subckt d A\nX1 w=0.5 l=1\n.ends\n")
    assert main(["--split", str(netlist)]) == 2
