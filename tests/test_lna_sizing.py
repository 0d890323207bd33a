import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from locwell.lna import design, sizing
from locwell.lna.sizing import Result, SizingError

ROOT = Path(__file__).resolve().parent.parent


def passing_figures():
    """Figures that meet every target with some room, at each corner the search reads."""
    devices = {name: {"vsat": 0.2, "gm": 0.02, "gds": 1e-4, "gmb": 2e-3} for name in sizing.HEADROOM}
    corner = {"s21_1g_db": 13.0, "f3db_ghz": 2.5, "s11_max_db": -10.0, "nf_max_db": 3.0, "idd_ma": 9.0,
              "pdc_mw": 10.8, "g3_ff": 100.0, "v_nr": 0.1, "v_sr": 0.0001, "devices": devices,
              "headroom_low": {name: 0.15 for name in sizing.HEADROOM}}
    return {name: dict(corner) for name in sizing.CONSTRAINED + sizing.CURRENT_CORNERS}


def candidate(index=0, **changes):
    sizes = sizing.start_point()
    sizes["cc"] = 8
    figures = passing_figures()
    for key, value in changes.items():
        corner, name = key.split("__")
        figures[corner][name] = value
    return Result(index, sizes, figures)


# JUDGEMENT

def test_candidate_meeting_every_target_has_no_miss():
    assert sizing.misses(candidate()) == []


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_candidate_at_11_99_db_is_rejected(corner):
    found = sizing.misses(candidate(**{f"{corner}__s21_1g_db": 11.99}))
    assert [(miss.what, miss.hard) for miss in found] == [(f"{corner}.s21_1g_db", True)]


def test_candidate_just_under_the_gain_margin_misses_only_the_margin():
    found = sizing.misses(candidate(ss_hot__s21_1g_db=12.79))
    assert [(miss.what, miss.hard) for miss in found] == [("ss_hot.s21_1g_db", False)]


@pytest.mark.parametrize("corner", ["ff_hot", "ff_cold"])
def test_candidate_at_12_01_ma_is_rejected(corner):
    found = sizing.misses(candidate(**{f"{corner}__idd_ma": 12.01}))
    assert [(miss.what, miss.hard) for miss in found] == [(f"{corner}.idd_ma", True)]


def test_candidate_just_over_the_current_target_misses_only_the_target():
    found = sizing.misses(candidate(ff_hot__idd_ma=11.41))
    assert [(miss.what, miss.hard) for miss in found] == [("ff_hot.idd_ma", False)]


@pytest.mark.parametrize("key,value,what", [
    ("ss_hot__f3db_ghz", 1.99, "ss_hot.f3db_ghz"),
    ("tt__s11_max_db", -7.99, "tt.s11_max_db"),
    ("ss_hot__nf_max_db", 4.01, "ss_hot.nf_max_db"),
    ("tt__v_sr", 0.00101, "tt.branch_ratio"),
])
def test_row_just_past_its_limit_is_a_hard_miss(key, value, what):
    found = sizing.misses(candidate(**{key: value}))
    assert [(miss.what, miss.hard) for miss in found] == [(what, True)]


def test_headroom_just_under_its_target_is_a_soft_miss():
    result = candidate()
    result.figures["ss_hot"]["headroom_low"] = dict(result.figures["ss_hot"]["headroom_low"], p1=0.079)
    assert [(miss.what, miss.hard) for miss in sizing.misses(result)] == [("ss_hot.headroom_low.p1", False)]


@pytest.mark.parametrize("key,value", [
    ("ss_hot__s21_1g_db", math.nan),
    ("ss_hot__s21_1g_db", None),
    ("tt__nf_max_db", math.inf),
    ("ff_hot__idd_ma", "12"),
    ("tt__g3_ff", math.nan),
])
def test_garbled_figure_fails_the_candidate(key, value):
    result = candidate(**{key: value})
    assert any(miss.hard for miss in sizing.misses(result))
    assert sizing.ranking_key(result)[0] == 2


def test_missing_corner_fails_the_candidate():
    result = candidate()
    del result.figures["ff_cold"]
    assert any(miss.what.startswith("ff_cold.") and miss.hard for miss in sizing.misses(result))


def test_run_error_fails_the_candidate():
    result = Result(0, sizing.start_point(), passing_figures(), error="SizingError: ngspice exited 1")
    assert [miss.what for miss in sizing.misses(result)] == ["run"]
    assert sizing.ranking_key(result)[0] == 2


# RANKING

def test_passing_candidates_come_before_failing_ones_in_either_order():
    good = candidate(0)
    bad = candidate(1, ss_hot__s21_1g_db=11.99)
    margin = candidate(2, ss_hot__s21_1g_db=12.5)
    for order in ([good, bad, margin], [bad, margin, good], [margin, good, bad]):
        assert [result.index for result in sizing.rank(order)] == [0, 2, 1]


def test_higher_figure_of_merit_ranks_first_in_either_order():
    low = candidate(0, tt__pdc_mw=12.0)
    high = candidate(1, tt__pdc_mw=10.0)
    assert [result.index for result in sizing.rank([low, high])] == [1, 0]
    assert [result.index for result in sizing.rank([high, low])] == [1, 0]


def test_tied_candidates_rank_the_same_in_either_order():
    first = candidate(0)
    second = candidate(1)
    second.sizes = dict(second.sizes, m1=second.sizes["m1"] + 1)
    assert sizing.merit(first) == sizing.merit(second)
    assert [result.index for result in sizing.rank([first, second])] == \
        [result.index for result in sizing.rank([second, first])]


def test_smaller_miss_ranks_first_in_either_order():
    near = candidate(0, ss_hot__s21_1g_db=11.9)
    far = candidate(1, ss_hot__s21_1g_db=11.5)
    assert [result.index for result in sizing.rank([far, near])] == [0, 1]
    assert [result.index for result in sizing.rank([near, far])] == [0, 1]


# FIGURES

def test_one_pole_bandwidth_is_recovered():
    pole = 2.3
    s21 = {f: -10 * math.log10(1 + (f / pole) ** 2) for f in (0.2, 1.0, 2.0)}
    assert sizing.bandwidth(s21) == pytest.approx(pole, rel=0.01)


def test_rising_gain_gives_the_ceiling():
    assert sizing.bandwidth({0.2: 10.0, 1.0: 10.5, 2.0: 11.0}) == 10.0


def test_fall_of_three_db_gives_two_ghz():
    assert sizing.bandwidth({0.2: 12.0, 1.0: 11.0, 2.0: 12.0 - 10 * math.log10(2)}) == pytest.approx(2.0)


def test_port_figures_of_a_series_resistor_by_hand():
    # 50 ohm in series between 50 ohm ports: S21 = 100/150 and S11 = 50/150, with the source at 2 V
    port1 = 2 * 100 / 150
    port2 = 2 * 50 / 150
    s21, s11 = sizing.port_figures(port1, port2)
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
    raw = sizing.simulate(tmp_path)
    noise = [plot for plot in raw.plots if plot.get_plot_name().startswith("Noise")]
    inoise = abs(noise[0].get_trace("inoise_spectrum").get_wave()[0])
    value = sizing.noise_figure(inoise)
    assert value == pytest.approx(10 * math.log10(1 + (temp + 273.15) / 290), abs=0.005)
    assert value == pytest.approx(expected, abs=0.01)


def test_failing_deck_raises(tmp_path):
    (tmp_path / "deck.sp").write_text("broken\nR1 a 0\n.op\n.end\n")
    with pytest.raises(SizingError):
        sizing.simulate(tmp_path)


# READING A RUN

class Plot:
    def __init__(self, name, traces):
        self.name = name
        self.traces = traces

    def get_plot_name(self):
        return self.name

    def get_trace_names(self):
        return list(self.traces)

    def get_trace(self, name):
        wave = np.array(self.traces[name])

        class Trace:
            def get_wave(self):
                return wave
        return Trace()


class Raw:
    def __init__(self, plots):
        self.plots = plots


def fake_raw(chosen, drop=None, nan=None, twice=None):
    devices = sizing.device_vectors(chosen)
    op = {"i(vdd)": [-8e-3]}
    for node in ("in", "x", "g3", "out", "xdut.pg", "xdut.pc", "xdut.ng", "xdut.nr", "xdut.sr"):
        op[f"v({node})"] = [0.5]
    low = {"i(vdd)": [-7e-3]}
    for device in devices.values():
        for key in ("vds", "vdss", "vsat", "ids", "gm", "gds", "gmb"):
            op[f"{device}[{key}]"] = [0.1]
        low[f"v({device}[vsat])"] = [0.1]
    plots = [Plot("Operating Point", op), Plot("DC transfer characteristic", low)]
    for frequency in sizing.FREQUENCIES:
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
    return sizing.placements(sizing.start_point())


def test_complete_raw_file_is_read(chosen):
    corner = sizing.corners()["tt"]
    figures = sizing.read(fake_raw(chosen), chosen, corner)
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
    corner = sizing.corners()["tt"]
    with pytest.raises(SizingError):
        sizing.read(fake_raw(chosen, **damage), chosen, corner)


def test_candidate_whose_run_breaks_is_never_passed(tmp_path, monkeypatch):
    def broken(folder, timeout=120):
        raise SizingError("ngspice exited 1")
    monkeypatch.setattr(sizing, "simulate", broken)
    result = sizing.evaluate(0, sizing.start_point(), [sizing.corners()["tt"]], folder=tmp_path)
    assert result.error
    assert sizing.ranking_key(result)[0] == 2


# START POINT AND SEARCH SPACE

def test_start_point_meets_the_gain_relation():
    sizes = sizing.start_point()
    rf = sizing.RppdArray(sizing.RF_WIDTH, sizes["rf"], sizing.RF_UNITS, "parallel").nominal_ohms()
    gm3 = 1 / sizing.RS
    gm2 = sizing.PATH_RATIO_START * sizing.cancelling_gm2(gm3, rf)
    gain = sizing.output_gain(gm2, gm3, sizing.first_stage_gain(rf, 1e12, 1 / sizing.RS), 1 / sizing.RS)
    assert 20 * math.log10(gain) == pytest.approx(sizing.S21_MIN, abs=0.1)


def test_full_cancellation_gives_a_path_ratio_of_one():
    gm3 = 0.02
    assert sizing.path_ratio(sizing.cancelling_gm2(gm3, 400.0), gm3, 400.0) == pytest.approx(1.0)


def test_draws_stay_inside_the_bounds():
    rng = np.random.default_rng(1)
    start = sizing.start_point()
    for wide in (True, False):
        for _ in range(200):
            sizes = sizing.draw(rng, start, 2.5 if wide else 1.3, wide)
            for name, (kind, spec) in sizing.VARIABLES.items():
                if kind == "choice":
                    assert sizes[name] in spec
                else:
                    assert spec[0] * start[name] - sizing.STEPS.get(name, 1) <= sizes[name]
                    assert sizes[name] <= spec[1] * start[name] + sizing.STEPS.get(name, 1)
            sizing.placements(sizes)


def test_same_seed_draws_the_same_candidates():
    start = sizing.start_point()
    first = [sizing.draw(np.random.default_rng(7), start, 2.5, True) for _ in range(3)]
    second = [sizing.draw(np.random.default_rng(7), start, 2.5, True) for _ in range(3)]
    assert first == second


# DESIGN POINT

def test_design_point_is_one_the_search_builds():
    chosen = design.load()
    assert sizing.placements(sizing.sizes_of(chosen)) == chosen


def test_relations_agree_with_the_simulated_design_point(tmp_path):
    chosen = design.load()
    corner = sizing.corners()["tt"]
    result = sizing.evaluate(0, sizing.sizes_of(chosen), [corner], folder=tmp_path)
    assert not result.error
    figures = result.figures["tt"]
    predicted = sizing.relations(figures, chosen)
    zin = complex(*figures["zin_ohm"][0.2])
    first_stage = complex(*figures["x_gain"][0.2])
    gain = complex(*figures["out_gain"][0.2])
    assert predicted["zin_ohm"] == pytest.approx(abs(zin), rel=0.15)
    assert abs(predicted["first_stage_gain"]) == pytest.approx(abs(first_stage), rel=0.15)
    assert predicted["first_stage_gain"] < 0 and first_stage.real < 0
    assert predicted["gain"] == pytest.approx(abs(gain), rel=0.15)


def test_design_point_is_reproduced(tmp_path):
    out = tmp_path / "lna.toml"
    subprocess.run([sys.executable, "-m", "locwell.lna.sizing", "--out", str(out), "--runs", str(tmp_path / "runs")],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    assert out.read_text() == (ROOT / "design" / "lna.toml").read_text()


def test_corner_of_a_kit_that_is_not_here_fails():
    with pytest.raises(sizing.spice.SpiceError, match="nokit"):
        sizing.corners()["tt"].models(kit="nokit")


def test_corners_are_those_of_the_locked_limits():
    table = sizing.corners()
    assert (table["ss_hot"].process, table["ss_hot"].temp, table["ss_hot"].res) == ("ss", 85, "wcs")
    assert (table["ff_cold"].process, table["ff_cold"].temp, table["ff_cold"].cap) == ("ff", -40, "bcs")


def test_limits_file_without_a_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(SizingError, match="no corner ss_hot"):
        sizing.corners(path)
