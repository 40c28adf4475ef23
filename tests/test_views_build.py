import os

import pytest

from kadri.errors import KadriError
from kadri.views.build import parse_only, write_files


def test_views_are_written_with_the_usual_mode(tmp_path):
    mask = os.umask(0o022)
    try:
        written = write_files({tmp_path / "a" / "one.txt": "one", tmp_path / "two.bin": b"\x00\x01"})
    finally:
        os.umask(mask)
    assert [path.name for path in written] == ["one.txt", "two.bin"]
    assert (tmp_path / "a" / "one.txt").read_text() == "one"
    assert all(path.stat().st_mode & 0o777 == 0o644 for path in written)


def test_a_file_that_cannot_be_written_leaves_the_others_as_they_were(tmp_path):
    (tmp_path / "one.txt").write_text("before")
    with pytest.raises(TypeError):
        write_files({tmp_path / "one.txt": "after", tmp_path / "two.txt": 2})
    assert (tmp_path / "one.txt").read_text() == "before"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["one.txt"]


@pytest.mark.parametrize("text", ["symbol,gds", "symbol,", "", "datasheets"])
def test_unknown_views_are_refused(text):
    with pytest.raises(KadriError, match="the views are symbol, lef, veriloga, datasheet"):
        parse_only(text)


def test_views_keep_their_own_order():
    assert parse_only("datasheet,symbol") == ("symbol", "datasheet")


def test_the_layout_is_read_from_the_build_folder_given(tmp_path, capsys):
    from kadri.cli import main

    status = main(["views", "opamp2s", "--kit", "sky130", "--only", "lef", "--out", str(tmp_path / "views"),
                   "--build", str(tmp_path / "build")])
    assert status == 1
    assert f"{tmp_path / 'build'}/opamp2s/sky130/opamp2s.gds is missing" in capsys.readouterr().err
    assert not (tmp_path / "views").exists()
