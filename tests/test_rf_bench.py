import math

import numpy as np
import pytest
from scipy.optimize import brentq

from locwell import spice
from locwell.lna import benches, figures, post, rf_post

# STAND-INS
# Ideal two-ports in place of the LNA, whose figures follow in closed form. Each has a 1 kohm load on the supply.

SERIES_RESISTOR = """.subckt lna IN OUT VDD VSS
R1 IN OUT 50
C1 OUT VSS 1.9p
R2 VDD VSS 1k
.ends lna
"""

# 50 ohm in series, 200 ohm and 1.5 pF shunt at OUT
L_PAD = """.subckt lna IN OUT VDD VSS
R1 IN OUT 50
R3 OUT VSS 200
C1 OUT VSS 1.5p
R2 VDD VSS 1k
.ends lna
"""

# The L-pad behind a negative conductance of -25 mS at IN
NEGATIVE_INPUT = L_PAD.replace("R2 VDD VSS 1k", "G1 IN VSS IN VSS -25m\nR2 VDD VSS 1k")

BLOCK = 1e-9
Z0 = 50.0


def bench_figures(tmp_path, cells, **conditions):
    benches.run("rf", cells, tmp_path, **conditions)
    return rf_post.figures(tmp_path)


def l_pad(frequency):
    """S11, S12, S21 and S22 of the two DC blocks around the L-pad, from the chain matrices."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    one, zero = np.ones_like(omega), np.zeros_like(omega)
    block = (one, 1 / (1j * omega * BLOCK), zero, one)
    series = (one, 50 * one, zero, one)
    shunt = (one, zero, 1 / 200 + 1j * omega * 1.5e-12, one)

    def chain(first, second):
        a1, b1, c1, d1 = first
        a2, b2, c2, d2 = second
        return a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2

    a, b, c, d = chain(chain(chain(block, series), shunt), block)
    total = a + b / Z0 + c * Z0 + d
    return ((a + b / Z0 - c * Z0 - d) / total, 2 * (a * d - b * c) / total, 2 / total,
            (-a + b / Z0 - c * Z0 + d) / total)


def decibels(value):
    return 20 * np.log10(np.abs(value))


# SECOND METHODS ON STAND-INS

@pytest.mark.parametrize("temp", [27, 85])
def test_series_resistor_reads_its_own_noise_at_the_circuit_temperature(tmp_path, temp):
    found = bench_figures(tmp_path, SERIES_RESISTOR, temp=temp)
    expected = 10 * math.log10(1 + (temp + 273.15) / 290)
    assert found["nf_max_db"] == pytest.approx(expected, abs=0.005)
    assert found["nf_max_db"] == pytest.approx({27: 3.09, 85: 3.49}[temp], abs=0.01)


@pytest.mark.parametrize("temp", [27, 85])
def test_source_resistor_at_instance_temperature_fails_the_series_resistor_check(tmp_path, temp):
    """The check written the textbook way, with a noisy source resistor meant to sit at 290 K and NF as the whole
    input noise over the source's own. ngspice 45 runs that resistor at 317 K, so the check reads high."""
    deck = benches.deck("rf", SERIES_RESISTOR, temp=temp)
    deck = deck.replace("Rs1 source1 port1 50 noisy=0", "Rs1 source1 port1 50 temp=16.85")
    assert "temp=16.85" in deck
    spice.run(deck, tmp_path, [])
    noise = post.read_table(tmp_path / "noise.txt", [("frequency", False), ("inoise_spectrum", False)])
    textbook = max(10 * math.log10(value ** 2 / (4 * figures.BOLTZMANN * figures.T0 * figures.RS))
                   for value in noise["inoise_spectrum"])
    assert textbook - 10 * math.log10(1 + (temp + 273.15) / 290) > 0.1


def test_supply_current_and_power_of_a_resistor_load(tmp_path):
    found = bench_figures(tmp_path, L_PAD, vdd=1.2)
    assert found["idd_ma"] == pytest.approx(1.2, rel=1e-6)
    pdc_mw = 1.2 * 1.2
    assert found["fom"] == pytest.approx(
        found["s21_1g_db"] * found["f3db_ghz"] / (found["nf_max_db"] * pdc_mw), rel=1e-6)


def test_l_pad_s_parameters_by_hand(tmp_path):
    found = bench_figures(tmp_path, L_PAD)
    s11, s12, s21, s22 = l_pad(1e9)
    assert found["s21_1g_db"] == pytest.approx(decibels(s21), abs=0.01)
    assert found["s11_1g_db"] == pytest.approx(decibels(s11), abs=0.01)

    band = np.geomspace(0.1e9, 2e9, 2001)
    s11, s12, s21, s22 = l_pad(band)
    assert found["s11_max_db"] == pytest.approx(decibels(s11).max(), abs=0.01)
    assert found["s22_max_db"] == pytest.approx(decibels(s22).max(), abs=0.01)
    assert found["s12_max_db"] == pytest.approx(decibels(s12).max(), abs=0.01)

    peak = decibels(s21).max()
    corner = brentq(lambda f: decibels(l_pad(f)[2]) - (peak - 3), 0.1e9, 20e9)
    assert found["f3db_ghz"] == pytest.approx(corner / 1e9, rel=0.005)


def test_l_pad_stability_by_hand(tmp_path):
    found = bench_figures(tmp_path, L_PAD)
    grid = np.concatenate([10e6 * 10 ** (np.arange(121) / 40), 0.2e9 * 10 ** (np.arange(81) / 40)])
    s11, s12, s21, s22 = l_pad(grid)
    delta = s11 * s22 - s12 * s21
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    assert mu.min() > 1.005
    assert found["mu_min"] == pytest.approx(mu.min(), rel=1e-4)


def test_negative_input_conductance_reads_below_one(tmp_path):
    assert bench_figures(tmp_path, NEGATIVE_INPUT)["mu_min"] < 1


# SECOND METHODS ON THE LNA

SP_DECK = """LNA S-parameters by ngspice sp at 1 GHz
{models}
{cells}
Vsup vdd 0 1.2
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cb1 port1 in 1n
Cb2 out port2 1n
V2 port2 0 dc 0 ac 1 portnum 2 z0 50
Xdut in out vdd 0 lna
.control
sp lin 1 1g 1g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
print s21_db
print s11_db
.endc
.end
"""

# Output noise and the gain from the source on one grid, with the source at 1 V
GAIN_DECK = """LNA output noise and gain from the source
{models}
{cells}
Vsup vdd 0 1.2
Vs source 0 dc 0 ac 1
Rs source port1 50 noisy=0
Cb1 port1 in 1n
Cb2 out port2 1n
RL port2 0 50 noisy=0
Xdut in out vdd 0 lna
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(port2) vs dec 40 0.2g 2g
setplot previous
wrdata onoise.txt onoise_spectrum
ac dec 40 0.2g 2g
wrdata gain.txt v(port2)
.endc
.end
"""


@pytest.fixture(scope="module")
def lna_figures(lna_cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rf")
    benches.run("rf", lna_cells, folder, models=spice.model_lines())
    return rf_post.figures(folder)


def test_s21_and_s11_of_the_lna_agree_with_sp_at_1_ghz(tmp_path, lna_cells, lna_figures):
    sp = spice.run(SP_DECK.format(models=spice.model_lines(), cells=lna_cells), tmp_path, ["s21_db", "s11_db"])
    assert lna_figures["s21_1g_db"] == pytest.approx(sp["s21_db"], abs=0.1)
    assert lna_figures["s11_1g_db"] == pytest.approx(sp["s11_db"], abs=0.1)


def test_noise_figure_of_the_lna_agrees_with_output_noise_over_gain(tmp_path, lna_cells, lna_figures):
    spice.run(GAIN_DECK.format(models=spice.model_lines(), cells=lna_cells), tmp_path, [])
    onoise = post.read_table(tmp_path / "onoise.txt", [("frequency", False), ("onoise_spectrum", False)])
    gain = post.read_table(tmp_path / "gain.txt", [("frequency", False), ("v(port2)", True)])
    assert gain["frequency"] == onoise["frequency"]
    referred = [noise / abs(value) for noise, value in zip(onoise["onoise_spectrum"], gain["v(port2)"])]
    expected = max(figures.noise_figure(value) for value in referred)
    assert lna_figures["nf_max_db"] == pytest.approx(expected, abs=0.1)
