import math

import numpy as np
import pytest

from locwell.lna import design, evaluation
from locwell.lna.evaluation import EvaluationError
from locwell.lna.figures import noise_figure
from locwell.spice import SpiceError
from tests.raw_stand_in import Plot, Raw


# THREE-FREQUENCY FIGURES

def test_one_pole_bandwidth_is_recovered():
    pole = 2.3
    s21 = {f: -10 * math.log10(1 + (f / pole) ** 2) for f in (0.2, 1.0, 2.0)}
    assert evaluation.bandwidth(s21) == pytest.approx(pole, rel=0.01)


def test_rising_gain_gives_the_ceiling():
    assert evaluation.bandwidth({0.2: 10.0, 1.0: 10.5, 2.0: 11.0}) == 10.0


def test_fall_of_three_db_gives_two_ghz():
    assert evaluation.bandwidth({0.2: 12.0, 1.0: 11.0, 2.0: 12.0 - 10 * math.log10(2)}) == pytest.approx(2.0)


def test_port_figures_of_a_series_resistor_by_hand():
    # 50 ohm in series between 50 ohm ports: S21 = 100/150 and S11 = 50/150, with the source at 2 V
    port1 = 2 * 100 / 150
    port2 = 2 * 50 / 150
    s21, s11 = evaluation.port_figures(port1, port2)
    assert s21 == pytest.approx(20 * math.log10(2 / 3))
    assert s11 == pytest.approx(20 * math.log10(1 / 3))


NOISE_DECK = """series resistor noise at {temp} C
.temp {temp}
Vs source 0 dc 0 ac 2
Rs source port1 50 noisy=0
R1 port1 port2 50
RL port2 0 50 noisy=0
.noise v(port2) Vs lin 1 1g 1g
.end
"""


@pytest.mark.parametrize("temp,expected", [(27, 3.09), (85, 3.49)])
def test_noise_figure_of_a_series_resistor_by_hand(tmp_path, temp, expected):
    (tmp_path / "deck.sp").write_text(NOISE_DECK.format(temp=temp))
    raw = evaluation.simulate(tmp_path)
    noise = [plot for plot in raw.plots if plot.get_plot_name().startswith("Noise")]
    inoise = abs(noise[0].get_trace("inoise_spectrum").get_wave()[0])
    value = noise_figure(inoise)
    assert value == pytest.approx(10 * math.log10(1 + (temp + 273.15) / 290), abs=0.005)
    assert value == pytest.approx(expected, abs=0.01)


def test_failing_deck_raises(tmp_path):
    (tmp_path / "deck.sp").write_text("broken\nR1 a 0\n.op\n.end\n")
    with pytest.raises(EvaluationError):
        evaluation.simulate(tmp_path)


# READING A RUN

def fake_raw(chosen, drop=None, nan=None, twice=None):
    devices = evaluation.device_vectors(chosen)
    op = {"i(vdd)": [-8e-3]}
    for node in ("in", "x", "g3", "out", "xdut.pg", "xdut.pc", "xdut.ng", "xdut.nr", "xdut.sr"):
        op[f"v({node})"] = [0.5]
    low = {"i(vdd)": [-7e-3]}
    for device in devices.values():
        for key in ("vds", "vdss", "vsat", "ids", "gm", "gds", "gmb"):
            op[f"{device}[{key}]"] = [0.1]
        low[f"v({device}[vsat])"] = [0.1]
    plots = [Plot("Operating Point", op), Plot("DC transfer characteristic", low)]
    for frequency in evaluation.FREQUENCIES:
        ac = {"frequency": [frequency]}
        ac.update({f"v({node})": [complex(1.0, 0.1)]
                   for node in ("port1", "port2", "in", "x", "g3", "out", "xdut.pg1", "xdut.pg2")})
        plots.append(Plot("AC Analysis", ac))
        plots.append(Plot("Noise Spectral Density Curves", {"frequency": [frequency], "inoise_spectrum": [1e-9]}))
    if drop:
        plots = [plot for plot in plots
                 if not (plot.name == drop[0] and plot.traces.get("frequency", [0])[0] == drop[1])]
    if nan:
        for plot in plots:
            if plot.name == nan[0] and nan[1] in plot.traces:
                plot.traces[nan[1]] = [math.nan]
    if twice:
        plots.append([plot for plot in plots if plot.name == twice][0])
    return Raw(plots)


@pytest.fixture
def chosen():
    return design.load()


def test_complete_raw_file_is_read(chosen):
    corner = evaluation.corners()["tt"]
    figures = evaluation.read(fake_raw(chosen), chosen, corner)
    assert set(figures["s21_db"]) == {0.2, 1.0, 2.0}
    assert figures["idd_ma"] == pytest.approx(8.0)


@pytest.mark.parametrize("damage", [
    dict(drop=("Noise Spectral Density Curves", 2e9)),
    dict(drop=("AC Analysis", 0.2e9)),
    dict(drop=("DC transfer characteristic", 0)),
    dict(nan=("AC Analysis", "v(port2)")),
    dict(nan=("Operating Point", "i(vdd)")),
    dict(nan=("Noise Spectral Density Curves", "inoise_spectrum")),
    dict(twice="Operating Point"),
    dict(twice="AC Analysis"),
])
def test_garbled_or_missing_raw_file_fails(chosen, damage):
    corner = evaluation.corners()["tt"]
    with pytest.raises(EvaluationError):
        evaluation.read(fake_raw(chosen, **damage), chosen, corner)


# CORNERS

def test_corner_of_a_kit_that_is_not_here_fails():
    with pytest.raises(SpiceError, match="nokit"):
        evaluation.corners()["tt"].models(kit="nokit")


def test_corners_are_those_of_the_locked_limits():
    table = evaluation.corners()
    assert (table["ss_hot"].process, table["ss_hot"].temp, table["ss_hot"].res) == ("ss", 85, "wcs")
    assert (table["ff_cold"].process, table["ff_cold"].temp, table["ff_cold"].cap) == ("ff", -40, "bcs")


def test_corners_follow_the_includes_to_the_crossings():
    table = evaluation.corners()
    assert {"tt", "ss_hot", "ff_cold", "ff_hot", "ss_cold", "ss_bcs_hot", "ff_wcs_cold"} <= set(table)
    assert (table["ss_bcs_hot"].process, table["ss_bcs_hot"].temp, table["ss_bcs_hot"].res) == ("ss", 85, "bcs")


def test_corner_named_twice_fails(tmp_path):
    path = tmp_path / "twice.toml"
    path.write_text('include = "signoff/lna.limits.toml"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n'
                    'temp = 27\n')
    with pytest.raises(EvaluationError, match="tt a second time"):
        evaluation.corners(path)


def test_configuration_that_does_not_open_fails(tmp_path):
    with pytest.raises(EvaluationError, match="no configuration"):
        evaluation.corners(tmp_path / "missing.toml")


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(EvaluationError):
        evaluation.corners(path)


def test_configuration_that_includes_itself_fails(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text(f'include = "{path}"\n')
    with pytest.raises(EvaluationError, match="includes itself"):
        evaluation.corners(path)


def test_corner_without_its_process_fails(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text('include = "signoff/lna.limits.toml"\n[[corner]]\nname = "odd"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(EvaluationError, match="odd has no 'process'"):
        evaluation.corners(path)


def test_limits_file_without_a_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(EvaluationError, match="no corner ss_hot"):
        evaluation.corners(path)


# FULL SWEEP

SWEEP_FREQUENCIES = np.logspace(7, 10, 61)


def one_pole(frequencies, pole, gain_db=12.0):
    return gain_db - 10 * np.log10(1 + (frequencies / pole) ** 2)


def sweep_raw(port2, inoise=1e-9, noise_frequencies=None):
    noise_frequencies = np.logspace(math.log10(0.2e9), math.log10(2e9), 21) if noise_frequencies is None \
        else noise_frequencies
    ac = {"frequency": SWEEP_FREQUENCIES, "v(port1)": np.full(len(SWEEP_FREQUENCIES), 1.2 + 0j), "v(port2)": port2}
    noise = {"frequency": noise_frequencies, "inoise_spectrum": np.full(len(noise_frequencies), inoise)}
    return Raw([Plot("AC Analysis", ac), Plot("Noise Spectral Density Curves", noise)])


def test_sweep_of_a_one_pole_gain():
    port2 = 10 ** (one_pole(SWEEP_FREQUENCIES, 2.3e9) / 20) + 0j
    figures = evaluation.sweep_figures(sweep_raw(port2))
    assert figures["s21_1g_db"] == pytest.approx(12 - 10 * math.log10(1 + (1 / 2.3) ** 2), abs=0.01)
    assert figures["f3db_ghz"] == pytest.approx(2.3, rel=0.01)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.2))
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(1 + 1e-18 / (4 * 1.380649e-23 * 290 * 50)))


def test_sweep_with_a_nan_fails():
    port2 = 10 ** (one_pole(SWEEP_FREQUENCIES, 2.3e9) / 20) + 0j
    port2[10] = np.nan
    with pytest.raises(EvaluationError, match="not finite"):
        evaluation.sweep_figures(sweep_raw(port2))


def test_sweep_without_noise_fails():
    port2 = 10 ** (one_pole(SWEEP_FREQUENCIES, 2.3e9) / 20) + 0j
    raw = sweep_raw(port2)
    raw.plots = raw.plots[:1]
    with pytest.raises(EvaluationError, match="one AC and one noise"):
        evaluation.sweep_figures(raw)


# PATH GAINS

def runs_of(a_x, a_in, test=(2.0 - 1.0j, 0.2 + 0.1j), source=(-1.5 + 0.3j, 0.9 - 0.05j)):
    """Two runs of a network with OUT = a_x V(X) + a_in V(IN), each run given by its V(X) and V(IN)."""
    return [{"x": x, "in": v_in, "out": a_x * x + a_in * v_in} for x, v_in in (test, source)]


def test_paths_of_a_known_network_are_recovered():
    test_run, source_run = runs_of(0.8 - 0.1j, -3.0 + 0.2j)
    found = evaluation.split_paths(test_run, source_run)
    assert found["via_x"] == pytest.approx((0.8 - 0.1j) * (2.0 - 1.0j))
    assert found["via_in"] == pytest.approx((-3.0 + 0.2j) * (0.2 + 0.1j))
    assert found["ratio"] == pytest.approx(-found["via_in"] / found["via_x"])
    assert found["ratio"].real > 0


def test_paths_in_the_same_sense_give_a_negative_ratio():
    test_run, source_run = runs_of(0.8, 3.0, test=(2.0, 0.2), source=(-1.5, 0.9))
    found = evaluation.split_paths(test_run, source_run)
    assert found["ratio"] == pytest.approx(-3.0 * 0.2 / (0.8 * 2.0))


@pytest.mark.parametrize("source", [(4.0 - 2.0j, 0.4 + 0.2j), (math.nan, 0.9), (0.0, 0.0)])
def test_runs_that_do_not_tell_the_paths_apart_fail(source):
    test_run, source_run = runs_of(0.8, -3.0, source=source)
    with pytest.raises(EvaluationError, match="tell the paths apart"):
        evaluation.split_paths(test_run, source_run)


def test_sweep_gives_the_noise_figure_at_each_band_edge_in_its_place():
    noise_frequencies = np.logspace(math.log10(0.2e9), math.log10(2e9), 21)
    port2 = 10 ** (one_pole(SWEEP_FREQUENCIES, 2.3e9) / 20) + 0j
    raw = sweep_raw(port2, noise_frequencies=noise_frequencies)
    inoise = np.linspace(0.5e-9, 1.5e-9, len(noise_frequencies))
    raw.plots[1].traces["inoise_spectrum"] = inoise
    figures = evaluation.sweep_figures(raw)
    assert figures["nf_db"][0.2] == pytest.approx(noise_figure(0.5e-9))
    assert figures["nf_db"][2.0] == pytest.approx(noise_figure(1.5e-9))
    assert figures["nf_max_db"] == pytest.approx(figures["nf_db"][2.0])


# MODEL OF THE LAYOUT

def test_series_resistance_puts_the_fixture_behind_the_port():
    model = evaluation.Parasitics({"IN": 90e-15, "X": 80e-15, "G3": 30e-15, "OUT": 100e-15},
                                  {("X", "G3"): 20e-15}, {"IN": 2.0, "VSS": 0.3}, True)
    assert model.pin("IN") == "in_pin" and model.pin("OUT") == "out"
    assert model.pin("VSS") == "0" and model.pin("VDD") == "vdd"
    assert "Rsin in_pin in 2" in model.lines() and "Rsvss 0 vss 0.3" in model.lines()
    assert "Ccxg3 x g3 2e-14" in model.lines()
    assert model.node_farads("X") == pytest.approx(100e-15)


def test_allowances_tie_the_fixture_to_the_ports():
    model = evaluation.ALLOWANCES
    assert [model.pin(port) for port in ("IN", "OUT", "VDD", "VSS")] == ["in", "out", "vdd", "0"]
    assert not any(line.startswith("R") for line in model.lines())
