import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from locwell.lna import figures
from locwell.lna.figures import FigureError

FIXTURES = Path(__file__).resolve().parent / "fixtures"
FREQUENCIES = np.logspace(7, 10, 61)


def one_pole(frequencies, pole, gain_db=12.0):
    return gain_db - 10 * np.log10(1 + (frequencies / pole) ** 2)


# INTERPOLATION

def test_value_between_points_is_interpolated_in_log_frequency():
    assert figures.at([1e9, 4e9], [0.0, 2.0], 2e9) == pytest.approx(1.0)


def test_value_on_a_point_is_that_point():
    assert figures.at([1e9, 2e9, 4e9], [5.0, 7.0, 1.0], 2e9) == 7.0


def test_sweep_end_within_rounding_is_taken_as_the_end():
    assert figures.at([0.2e9 * (1 - 1e-12), 2e9], [1.0, 3.0], 0.2e9) == 1.0
    with pytest.raises(FigureError, match="outside"):
        figures.at([0.2e9 * (1 + 1e-6), 2e9], [1.0, 3.0], 0.2e9)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(FigureError, match="outside"):
        figures.at([1e9, 4e9], [0.0, 2.0], 5e9)


@pytest.mark.parametrize("frequencies,values,message", [
    ([1e9, 4e9], [0.0], "against"),
    ([4e9, 1e9], [0.0, 2.0], "do not rise"),
    ([1e9, 1e9], [0.0, 2.0], "do not rise"),
    ([1e9, 4e9], [0.0, math.nan], "not finite"),
])
def test_garbled_sweep_fails(frequencies, values, message):
    with pytest.raises(FigureError, match=message):
        figures.at(frequencies, values, 2e9)


# LARGEST IN A BAND

@pytest.mark.parametrize("values,expected", [([-12.0, -9.0, -11.0, -20.0], -9.0), ([-9.5, -12.0, -11.0, -20.0], -9.5)])
def test_largest_is_found_wherever_it_lies(values, expected):
    assert figures.largest([0.1e9, 1e9, 2e9, 5e9], values, (0.1e9, 2e9)) == expected


def test_point_outside_the_band_is_not_counted():
    assert figures.largest([0.05e9, 0.1e9, 2e9, 5e9], [0.0, -9.0, -10.0, 3.0], (0.1e9, 2e9)) == -9.0


def test_band_edge_between_points_is_interpolated():
    assert figures.largest([0.1e9, 1e9, 4e9], [-12.0, -12.0, -8.0], (0.1e9, 2e9)) == pytest.approx(-10.0)


# -3 DB FREQUENCY

def test_one_pole_falls_3_db_just_below_its_pole():
    s21 = one_pole(FREQUENCIES, 2.3e9)
    assert figures.upper_3db(FREQUENCIES, s21) == pytest.approx(2.3e9 * math.sqrt(10 ** 0.3 - 1), rel=0.001)


def test_corner_is_taken_above_the_peak_not_from_the_first_point():
    s21 = one_pole(FREQUENCIES, 2.3e9) - 3 * np.exp(-FREQUENCIES / 0.05e9)
    assert figures.upper_3db(FREQUENCIES, s21) == pytest.approx(2.3e9, rel=0.02)


def test_peak_above_the_band_does_not_set_the_level():
    s21 = one_pole(FREQUENCIES, 2.3e9) + 20 * np.exp(-((np.log10(FREQUENCIES) - 9.8) / 0.05) ** 2)
    assert figures.upper_3db(FREQUENCIES, s21) == pytest.approx(2.3e9, rel=0.02)


def test_gain_that_never_falls_fails():
    with pytest.raises(FigureError, match="never falls"):
        figures.upper_3db(FREQUENCIES, np.full(len(FREQUENCIES), 10.0))


def test_rising_gain_falls_from_its_peak_not_from_the_band_start():
    s21 = 10 + 3 * np.log10(FREQUENCIES / 1e7)     # rises to 19 dB at 10 GHz, peak in band at 2 GHz
    with pytest.raises(FigureError, match="never falls"):
        figures.upper_3db(FREQUENCIES, s21)


# NOISE FIGURE

@pytest.mark.parametrize("temp", [27, 85])
def test_noise_figure_of_a_resistor_equal_to_the_source(temp):
    kelvin = temp + 273.15
    inoise = math.sqrt(4 * figures.BOLTZMANN * kelvin * figures.RS)
    assert figures.noise_figure(inoise) == pytest.approx(10 * math.log10(1 + kelvin / 290))


def test_noiseless_amplifier_has_no_noise_figure():
    assert figures.noise_figure(0.0) == 0.0


# STABILITY

def series_resistor(ohms):
    s11 = ohms / (ohms + 100)
    s21 = 100 / (ohms + 100)
    return s11, s21, s21, s11


@pytest.mark.parametrize("ohms", [10, 50, 300])
def test_series_resistor_is_stable_at_one(ohms):
    s11, s12, s21, s22 = (complex(value) for value in series_resistor(ohms))
    assert figures.stability_mu(s11, s12, s21, s22) == pytest.approx(1.0)


def test_negative_input_resistance_is_below_one():
    s11 = complex((-30 - 50) / (-30 + 50))
    assert figures.stability_mu(s11, 0.1 + 0j, 2 + 0j, 0.2 + 0j) < 1


def test_mu_of_a_complex_two_port_by_hand():
    s11, s12, s21, s22 = 0.3 + 0.4j, 0.05 - 0.02j, 3 + 1j, -0.2 + 0.5j
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2
    denominator = abs(s22 - delta * complex(s11.real, -s11.imag)) + abs(s12 * s21)
    assert figures.stability_mu(s11, s12, s21, s22) == pytest.approx(numerator / denominator)
    assert figures.stability_mu(s11, s12, s21, s22) != pytest.approx(
        numerator / (abs(s22 - delta * s11) + abs(s12 * s21)), rel=1e-3)


# FIGURE OF MERIT

def test_figure_of_merit_of_the_thesis_third_generation():
    table = tomllib.loads((FIXTURES / "thesis_table_4_3.toml").read_text())
    value = figures.figure_of_merit(table["s21_db"], table["bw_ghz"], table["nf_db"], table["power_mw"])
    assert round(value, 2) == table["fom"]
