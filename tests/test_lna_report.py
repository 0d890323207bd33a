import math

import numpy as np
import pytest

from locwell.lna import report
from locwell.lna.sizing import SizingError
from tests.test_lna_sizing import Plot, Raw

FREQUENCIES = np.logspace(7, 10, 61)


def one_pole(frequencies, pole, gain_db=12.0):
    return gain_db - 10 * np.log10(1 + (frequencies / pole) ** 2)


# SWEEP FIGURES

def sweep_raw(port2, inoise=1e-9, noise_frequencies=None):
    noise_frequencies = np.logspace(math.log10(0.2e9), math.log10(2e9), 21) if noise_frequencies is None \
        else noise_frequencies
    ac = {"frequency": FREQUENCIES, "v(port1)": np.full(len(FREQUENCIES), 1.2 + 0j), "v(port2)": port2}
    noise = {"frequency": noise_frequencies, "inoise_spectrum": np.full(len(noise_frequencies), inoise)}
    return Raw([Plot("AC Analysis", ac), Plot("Noise Spectral Density Curves", noise)])


def test_sweep_of_a_one_pole_gain():
    port2 = 10 ** (one_pole(FREQUENCIES, 2.3e9) / 20) + 0j
    figures = report.sweep_figures(sweep_raw(port2))
    assert figures["s21_1g_db"] == pytest.approx(12 - 10 * math.log10(1 + (1 / 2.3) ** 2), abs=0.01)
    assert figures["f3db_ghz"] == pytest.approx(2.3, rel=0.01)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.2))
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(1 + 1e-18 / (4 * 1.380649e-23 * 290 * 50)))


def test_sweep_with_a_nan_fails():
    port2 = 10 ** (one_pole(FREQUENCIES, 2.3e9) / 20) + 0j
    port2[10] = np.nan
    with pytest.raises(SizingError, match="not finite"):
        report.sweep_figures(sweep_raw(port2))


def test_sweep_without_noise_fails():
    port2 = 10 ** (one_pole(FREQUENCIES, 2.3e9) / 20) + 0j
    raw = sweep_raw(port2)
    raw.plots = raw.plots[:1]
    with pytest.raises(SizingError, match="one AC and one noise"):
        report.sweep_figures(raw)


# COMMITTED FIGURES

def test_committed_figures_are_those_of_the_design_point(tmp_path):
    out = tmp_path / "lna_figures.rst"
    assert report.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 0
    assert out.read_text() == report.OUT.read_text()
