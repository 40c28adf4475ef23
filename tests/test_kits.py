import pytest

from kadri import KadriError
from kadri.kits import get_kit, installed_kits


def test_unknown_kit_lists_the_installed_ones():
    with pytest.raises(KadriError) as error:
        get_kit("nokit")
    message = str(error.value)
    assert "nokit" in message
    for name in installed_kits():
        assert name in message
    assert "sky130" in installed_kits()


def test_both_kits_draw_the_primitives_and_the_opamp():
    if "ihp-sg13g2" not in installed_kits():
        pytest.fail("ihp-sg13g2 is expected under PDK_ROOT on this machine")
    kit = get_kit("ihp-sg13g2")
    kit.require_layout()
    assert kit.draws("opamp2s") and not kit.draws("ptat")
    assert get_kit("sky130").draws("opamp2s")


def test_sg13g2_widths_are_whole_2um_fingers():
    kit = get_kit("ihp-sg13g2")
    assert kit.fingers_for(8) == 4
    assert kit.fingers_for(2) == 1
    for width in (1, 3, 0.5, 8.1, 0):
        with pytest.raises(KadriError, match="unit finger width"):
            kit.fingers_for(width)
    kit.check_length(0.13)
    for length in (0.125, 0.1301):
        with pytest.raises(KadriError):
            kit.check_length(length)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KadriError, match="PDK_ROOT"):
        get_kit("sky130")


def test_widths_are_whole_unit_fingers():
    kit = get_kit("sky130")
    assert kit.fingers_for(4) == 8
    assert kit.fingers_for(0.5) == 1
    for width in (0.75, 0.25, 4.1, 0, -1):
        with pytest.raises(KadriError, match="unit finger width"):
            kit.fingers_for(width)


def test_length_limits():
    kit = get_kit("sky130")
    kit.check_length(0.15)
    for length in (0.145, 0.1, 0, 1.0001):
        with pytest.raises(KadriError):
            kit.check_length(length)


def test_devices_by_short_and_model_name():
    kit = get_kit("sky130")
    assert kit.device("nfet_01v8") is kit.device("sky130_fd_pr__nfet_01v8")
    with pytest.raises(KadriError, match="no device"):
        kit.device("nfet_05v0")


@pytest.mark.parametrize("length", [float("inf"), float("nan"), "1", None])
def test_odd_lengths_fail_cleanly(length):
    kit = get_kit("sky130")
    with pytest.raises(KadriError, match="length"):
        kit.check_length(length)
