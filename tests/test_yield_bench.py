import math

import pytest

from locwell import spice
from locwell.lna import benches, figures
from locwell.spice import SpiceError

PRINTED = ["s21_1g_db", "nf_max_db", "pass"]

# An ideal amplifier behind a noisy series resistor RN. Its input-referred noise is RN's alone, so
# NF = 10 log10(1 + T RN / (T0 Rs)), and S21 = gain 50 / (100 + RN).
AMPLIFIER = """.subckt lna IN OUT VDD VSS
RN IN A {rn:.9g}
RSH A VSS 50 noisy=0
E1 B VSS A VSS {gain:.9g}
RO B OUT 50 noisy=0
R2 VDD VSS 1k
.ends lna
"""


def amplifier(s21_db, nf_db, temp=27):
    rn = figures.RS * (10 ** (nf_db / 10) - 1) * figures.T0 / (temp + 273.15)
    gain = 10 ** (s21_db / 20) * (100 + rn) / 50
    return AMPLIFIER.format(rn=rn, gain=gain)


def sample(tmp_path, s21_db, nf_db):
    return benches.run("yield", amplifier(s21_db, nf_db), tmp_path, PRINTED, vdd=1.08)


# FLAG ON A STAND-IN

def test_sample_just_inside_both_limits_passes(tmp_path):
    found = sample(tmp_path, 10.01, 4.49)
    assert found["s21_1g_db"] == pytest.approx(10.01, abs=0.002)
    assert found["nf_max_db"] == pytest.approx(4.49, abs=0.002)
    assert found["pass"] == 1


@pytest.mark.parametrize("s21_db,nf_db", [(9.99, 4.0), (12.0, 4.51), (9.99, 4.51)])
def test_sample_just_past_either_limit_fails(tmp_path, s21_db, nf_db):
    found = sample(tmp_path, s21_db, nf_db)
    assert (found["s21_1g_db"], found["nf_max_db"]) == pytest.approx((s21_db, nf_db), abs=0.002)
    assert found["pass"] == 0


# FLAG ON GARBLED FIGURES
# Lines of the deck are replaced by an operating point and vectors that stand for the results of its analyses, and
# the rest of the deck runs as written.

AC_LINES = "ac lin 1 1g 1g\nlet s21_1g_db = db(v(port2))\n"
NOISE_LINES = "noise v(port2) vs dec 40 0.2g 2g\nsetplot previous\n"
NF_LINE = "let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))\n"
NAN = "(1e308 * 10 - 1e308 * 10)"


def injected(tmp_path, s21, noise, nf_line=NF_LINE):
    deck = benches.deck("yield", amplifier(12, 3), vdd=1.08)
    for lines in (AC_LINES, NOISE_LINES, NF_LINE):
        assert lines in deck
    deck = deck.replace(AC_LINES, f"op\n{s21}\n").replace(NOISE_LINES, noise + "\n").replace(NF_LINE, nf_line)
    return spice.run(deck, tmp_path, ["pass"])["pass"]


def vector(name, *values):
    lines = [f"let {name} = vector({len(values)})"]
    lines += [f"let {name}[{index}] = {value}" for index, value in enumerate(values)]
    return "\n".join(lines)


def test_injected_figures_that_pass_give_one(tmp_path):
    assert injected(tmp_path, "let s21_1g_db = 12", vector("inoise_spectrum", 1e-9, 1.1e-9, 1e-9)) == 1


@pytest.mark.parametrize("order", [(1e-9, 4e-9), (4e-9, 1e-9)])
def test_noisy_point_fails_wherever_it_lies(tmp_path, order):
    assert injected(tmp_path, "let s21_1g_db = 12", vector("inoise_spectrum", *order)) == 0


def test_nan_in_the_noise_spectrum_voids_the_run(tmp_path):
    with pytest.raises(SpiceError, match="no value for pass"):
        injected(tmp_path, "let s21_1g_db = 12", vector("inoise_spectrum", 1e-9, NAN, 1e-9))


@pytest.mark.parametrize("position", [0, 1, 2])
def test_nan_noise_figure_gives_zero_wherever_it_lies(tmp_path, position):
    values = [3.0, 3.0, 3.0]
    values[position] = NAN
    assert injected(tmp_path, "let s21_1g_db = 12", vector("nf_db", *values), nf_line="") == 0


def test_nan_s21_gives_zero(tmp_path):
    assert injected(tmp_path, f"let s21_1g_db = {NAN}", vector("inoise_spectrum", 1e-9, 1e-9)) == 0


def test_missing_noise_figure_voids_the_run(tmp_path):
    with pytest.raises(SpiceError, match="no value for pass"):
        injected(tmp_path, "let s21_1g_db = 12", "")


def test_missing_s21_voids_the_run(tmp_path):
    with pytest.raises(SpiceError, match="no value for pass"):
        injected(tmp_path, "", vector("inoise_spectrum", 1e-9, 1e-9))


def test_hand_value_of_the_stand_in():
    rn = figures.RS * (10 ** 0.449 - 1) * figures.T0 / 300.15
    assert figures.noise_figure(math.sqrt(4 * figures.BOLTZMANN * 300.15 * rn)) == pytest.approx(4.49)
