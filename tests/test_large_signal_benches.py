import math

import pytest

from locwell import spice
from locwell.lna import benches, compression_post, twotone_post
from locwell.lna.figures import FigureError
from locwell.magic import ROOT

GAIN_DECK = ROOT / "tests" / "cases" / "gain_1g5.sp"

# STAND-INS
# Memoryless polynomials y = a1 x + a3 x^3 (+ a5 x^5) from a matched 50 ohm input to an ideal source at OUT, whose
# figures follow in closed form. Each has a 1 kohm load on the supply.

A1, A3 = 4.0, -53.33


def polynomial(a1=A1, a3=A3, a5=0.0):
    # pow() of ngspice takes the magnitude of a negative base, so the powers are written out as products
    x = "v(IN, VSS)"
    terms = f"{a1} * {x} + ({a3}) * {x} * {x} * {x}"
    if a5:
        terms += f" + ({a5}) * {x} * {x} * {x} * {x} * {x}"
    return f""".subckt lna IN OUT VDD VSS
R1 IN VSS 50
B1 OUT VSS V = {terms}
R2 VDD VSS 1k
.ends lna
"""


def matched_dbm(amplitude):
    """Available power of the source that puts a peak amplitude across a matched 50 ohm input, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def twotone(folder, cells, **conditions):
    benches.run("twotone", cells, folder, **conditions)
    return twotone_post.figures(folder)


def compression(folder, cells, **conditions):
    benches.run("compression", cells, folder, **conditions)
    return compression_post.figures(folder)


@pytest.fixture(scope="module")
def lna_twotone(tmp_path_factory, lna_cells):
    folder = tmp_path_factory.mktemp("lna_twotone")
    return folder, twotone(folder, lna_cells, models=spice.model_lines())


@pytest.fixture(scope="module")
def lna_compression(tmp_path_factory, lna_cells):
    folder = tmp_path_factory.mktemp("lna_compression")
    return folder, compression(folder, lna_cells, models=spice.model_lines())


# SECOND METHODS ON STAND-INS

def test_cubic_intercept_matches_its_closed_form(tmp_path):
    found = twotone(tmp_path, polynomial())
    expected = matched_dbm(math.sqrt(4 * A1 / (3 * abs(A3))))
    assert expected == pytest.approx(0.0, abs=0.01)
    assert found["iip3_dbm"] == pytest.approx(expected, abs=0.5)
    assert found["iip3_second_dbm"] == pytest.approx(expected, abs=0.5)
    assert found["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.05)
    assert found["im3_slope_low"] == pytest.approx(3.0, abs=0.05)


def test_cubic_compression_matches_its_closed_form(tmp_path):
    found = compression(tmp_path, polynomial())
    expected = matched_dbm(math.sqrt(0.145 * A1 / abs(A3)))
    assert expected == pytest.approx(-9.63, abs=0.01)
    assert found["p1db_in_dbm"] == pytest.approx(expected, abs=0.5)
    assert found["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.05)


def test_tone_off_the_grid_is_refused_by_the_post_script(tmp_path):
    deck = benches.deck("twotone", polynomial()).replace("sin(0 {amplitude} 1.51g", "sin(0 {amplitude} 1.513g")
    assert "1.513g" in deck
    spice.run(deck, tmp_path, [])
    with pytest.raises(FigureError, match="not two tones on the record's grid"):
        twotone_post.figures(tmp_path)


def test_fifth_order_term_bends_the_slope_out_of_the_weakly_non_linear_range(tmp_path):
    with pytest.raises(FigureError, match="not weakly non-linear"):
        twotone(tmp_path, polynomial(a5=-2.3e4))


def test_linear_stand_in_never_compresses(tmp_path):
    with pytest.raises(FigureError, match="never falls"):
        compression(tmp_path, polynomial(a3=0.0))


# SECOND METHODS ON THE LNA AT THE TYPICAL CORNER
# The schematic at tt, 27 C and 1.2 V, as the stretch rows are locked.

def intersection(lower, upper, side):
    """The input level where the lines through the tone and the third-order product beside it, each drawn through
    both levels with its measured slope, meet."""
    rise = upper[f"pin_{side}"] - lower[f"pin_{side}"]
    tone = (upper[f"out_{side}"] - lower[f"out_{side}"]) / rise
    product = (upper[f"im3_{side}"] - lower[f"im3_{side}"]) / rise
    return lower[f"pin_{side}"] + (lower[f"out_{side}"] - lower[f"im3_{side}"]) / (product - tone)


def test_lna_intercept_matches_the_lines_through_both_levels(lna_twotone):
    folder, found = lna_twotone
    lower, upper = (twotone_post.level(folder / name) for name in twotone_post.RECORDS)
    extrapolated = min(intersection(lower, upper, side) for side in ("low", "high"))
    assert found["iip3_dbm"] == pytest.approx(extrapolated, abs=1.0)
    assert found["iip3_second_dbm"] == pytest.approx(found["iip3_dbm"], abs=1.0)


def ac_gain(folder, cells, block):
    deck = benches.deck("gain", cells, models=spice.model_lines(), path=GAIN_DECK)
    return spice.run(deck.replace(".param block=1n", f".param block={block}"), folder, ["s21_db"])["s21_db"]


def test_lna_twotone_gain_is_the_ac_gain_less_the_compression_of_two_tones(tmp_path, lna_cells, lna_twotone):
    """Each tone of a cubic loses 3 times the relative amplitude of its third-order product, so the products 50 dB
    down take 0.08 dB off each tone."""
    found = lna_twotone[1]
    expected = ac_gain(tmp_path, lna_cells, "1n") + 20 * math.log10(1 - 3 * 10 ** (found["im3_dbc"] / 20))
    assert found["gain_db"] == pytest.approx(expected, abs=0.02)


def test_lna_compression_reference_is_the_ac_gain(tmp_path, lna_cells, lna_compression):
    assert lna_compression[1]["gain_db"] == pytest.approx(ac_gain(tmp_path, lna_cells, "100p"), abs=0.02)


def test_lna_staircase_matches_a_staircase_of_settled_levels(tmp_path, lna_cells, lna_compression):
    """Slots of 160 ns, four times the bench's, in which the blocks and the bias come to rest at each level."""
    deck = benches.deck("compression", lna_cells, models=spice.model_lines())
    settled = deck.replace(".param first=20n slot=40n", ".param first=20n slot=160n")
    assert settled != deck
    spice.run(settled, tmp_path, [], timeout=900)
    found = compression_post.figures(tmp_path)
    assert lna_compression[1]["p1db_in_dbm"] == pytest.approx(found["p1db_in_dbm"], abs=0.05)
    assert lna_compression[1]["gain_db"] == pytest.approx(found["gain_db"], abs=0.01)
