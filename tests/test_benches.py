import re

import pytest

from kadri.spice.benches import PRIM_BENCHES, write_prim_benches


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    return {path.stem: path.read_text() for path in write_prim_benches(folder)}


def test_every_reference_bench_is_written(decks):
    assert set(decks) == set(PRIM_BENCHES["sky130"])
    for text in decks.values():
        assert text.startswith("* ")
        assert ".lib" not in text and ".include" not in text
        assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("name, sense", [("pair_n", "-"), ("pair_p", ""), ("pair_p_lmin_cc", "")])
def test_pair_current_sense_follows_the_polarity(decks, name, sense):
    # an nfet drain takes current out of its voltage source, a pfet drain pushes it in
    assert f"let ida_ua = {sense}i(vda) * 1e6" in decks[name]
    assert "bservo gb 0 v = {vcm} + 0.2 * tanh(5e7 * (i(vdb) - i(vda)))" in decks[name]


@pytest.mark.parametrize("name, rail", [("mirror_n", "0"), ("mirror_p", "vdd")])
def test_mirror_bench_scales_each_output_by_its_ratio(decks, name, rail):
    text = decks[name]
    assert re.search(rf"^xmatch da db dc da {rail} {rail} kp_{name}$", text, re.M)
    assert "let err_b_pct = (i(vib) / (1 * 10u) - 1) * 100" in text
    assert "let err_c_pct = (i(vic) / (4 * 10u) - 1) * 100" in text
    assert "let err_c_mid_pct = (i(vmc) / (4 * 10u) - 1) * 100" in text
    assert "{iref}" not in text.split(".control")[1]


def test_pnp_bench_compares_with_kt_over_q_ln_8(decks):
    text = decks["pnp"]
    assert "xdut ea eb 0 0 kp_pnp_1_8" in text
    assert ".param ie = 1u" in text
    assert "ia vdd ea {ie}" in text and "ib vdd eb {ie}" in text
    assert "let dvbe_err_pct = ((v(ea) - v(eb)) / (vt * ln(8)) - 1) * 100" in text
    assert "let ratio_err_pct = (exp((v(ea) - v(eb)) / vt) / 8 - 1) * 100" in text
    assert "let vt = 8.617333262e-5 * (v(t) + 273.15)" in text
