import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from locwell.lna import design, evaluation, sizing
from locwell.lna.relations import cancelling_gm2, first_stage_gain, output_gain
from locwell.lna.sizing import Result

ROOT = Path(__file__).resolve().parent.parent


def passing_figures():
    """Figures that meet every target with some room, at each corner the search reads."""
    devices = {name: {"vsat": 0.2, "gm": 0.02, "gds": 1e-4, "gmb": 2e-3} for name in sizing.HEADROOM}
    corner = {"s21_1g_db": 13.0, "f3db_ghz": 2.5, "s11_max_db": -10.0, "nf_max_db": 3.0, "idd_ma": 9.0,
              "pdc_mw": 10.8, "g3_ff": 100.0, "v_nr": 0.1, "v_sr": 0.0001, "devices": devices,
              "headroom_low": {name: 0.15 for name in sizing.HEADROOM}}
    temps = {name: corner.temp for name, corner in evaluation.corners().items()}
    return {name: dict(corner, temp=temps[name]) for name in sizing.SEARCHED}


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


def s21_bound(corner):
    return sizing.S21_LIMITS[evaluation.corners()[corner].temp]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_bcs_cold"])
def test_candidate_just_under_the_s21_bound_of_its_temperature_is_rejected(corner):
    found = sizing.misses(candidate(**{f"{corner}__s21_1g_db": s21_bound(corner) - 0.001}))
    assert [(miss.what, miss.hard) for miss in found] == [(f"{corner}.s21_1g_db", True)]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_bcs_cold"])
def test_candidate_just_over_the_s21_bound_of_its_temperature_misses_only_the_margin(corner):
    found = sizing.misses(candidate(**{f"{corner}__s21_1g_db": s21_bound(corner) + 0.001}))
    assert [(miss.what, miss.hard) for miss in found] == [(f"{corner}.s21_1g_db", False)]


def test_s21_bound_is_the_limit_where_the_corner_gives_no_temperature():
    result = candidate(ss_hot__s21_1g_db=11.99)
    del result.figures["ss_hot"]["temp"]
    assert [(miss.what, miss.hard) for miss in sizing.misses(result)] == [("ss_hot.s21_1g_db", True)]


def test_s21_bounds_lie_under_the_limit_and_rise_with_temperature():
    bounds = [sizing.S21_LIMITS[temp] for temp in sorted(sizing.S21_LIMITS)]
    assert bounds == sorted(bounds) and bounds[-1] < 12


@pytest.mark.parametrize("key,value,what", [
    ("ss_hot__s21_1g_db", 12.29, "ss_hot.s21_1g_db"),
    ("tt__f3db_ghz", 2.19, "tt.f3db_ghz"),
    ("ss_bcs_hot__s21_1g_db", 12.04, "ss_bcs_hot.s21_1g_db"),
    ("ss_typ_hot__s21_1g_db", s21_bound("ss_typ_hot") + 0.001, "ss_typ_hot.s21_1g_db"),
])
def test_candidate_just_under_a_margin_misses_only_the_margin(key, value, what):
    found = sizing.misses(candidate(**{key: value}))
    assert [(miss.what, miss.hard) for miss in found] == [(what, False)]


@pytest.mark.parametrize("corner", ["ff_hot", "ff_cold"])
def test_candidate_at_12_01_ma_is_rejected(corner):
    found = sizing.misses(candidate(**{f"{corner}__idd_ma": 12.01}))
    assert [(miss.what, miss.hard) for miss in found] == [(f"{corner}.idd_ma", True)]


def test_candidate_just_over_the_current_target_misses_only_the_target():
    found = sizing.misses(candidate(ff_hot__idd_ma=11.41))
    assert [(miss.what, miss.hard) for miss in found] == [("ff_hot.idd_ma", False)]


@pytest.mark.parametrize("key,value,what", [
    ("ss_hot__f3db_ghz", sizing.BW_LIMIT - 0.001, "ss_hot.f3db_ghz"),
    ("tt__s11_max_db", -7.99, "tt.s11_max_db"),
    ("ss_hot__nf_max_db", 4.01, "ss_hot.nf_max_db"),
    ("tt__v_sr", 0.00101, "tt.branch_ratio"),
])
def test_row_just_past_its_limit_is_a_hard_miss(key, value, what):
    found = sizing.misses(candidate(**{key: value}))
    assert [(miss.what, miss.hard) for miss in found] == [(what, True)]


@pytest.mark.parametrize("key,value,what", [
    ("ss_bcs_hot__s21_1g_db", s21_bound("ss_bcs_hot") - 0.001, "ss_bcs_hot.s21_1g_db"),
    ("ss_typ_hot__s21_1g_db", s21_bound("ss_typ_hot") - 0.001, "ss_typ_hot.s21_1g_db"),
    ("ss_cold__f3db_ghz", sizing.BW_LIMIT - 0.001, "ss_cold.f3db_ghz"),
    ("ff_wcs_cold__f3db_ghz", sizing.BW_LIMIT - 0.001, "ff_wcs_cold.f3db_ghz"),
    ("ss_bcs_cold__s11_max_db", -7.99, "ss_bcs_cold.s11_max_db"),
    ("ff_wcs_hot__nf_max_db", 4.01, "ff_wcs_hot.nf_max_db"),
    ("ff_wcs_hot__idd_ma", 12.01, "ff_wcs_hot.idd_ma"),
])
def test_crossing_just_past_its_limit_is_a_hard_miss(key, value, what):
    found = sizing.misses(candidate(**{key: value}))
    assert [(miss.what, miss.hard) for miss in found] == [(what, True)]


def test_crossing_just_inside_its_limit_with_room_is_no_miss():
    found = sizing.misses(candidate(ss_bcs_hot__s21_1g_db=12.06, ss_cold__f3db_ghz=2.101,
                                    ff_wcs_hot__idd_ma=11.99,
                                    ss_cold__nf_max_db=3.99))
    assert found == []


FLOORS = [(f"{corner}__{figure}", floor) for (corner, figure), floor in sizing.FLOORS.items()]


def test_floors_hold_the_listed_crossings():
    assert [key for key, _ in FLOORS] == ["ss_cold__f3db_ghz", "ss_bcs_hot__s21_1g_db", "ss_cold_1v08__s21_1g_db",
                                          "ss_cold_1v08__f3db_ghz"]


def held_at_the_limit(key):
    """Whether the search holds the figure's corner to the specification's limit as well as to its floor."""
    return key.split("__")[0] in sizing.CROSSINGS


@pytest.mark.parametrize("key,floor", FLOORS)
def test_listed_crossing_just_under_its_floor_misses_a_rule_beside_any_limit(key, floor):
    what = key.replace("__", ".")
    found = sizing.misses(candidate(**{key: floor - 0.001}))
    assert [(miss.what, miss.hard) for miss in found] == [(what, True)] * (1 + held_at_the_limit(key))
    assert found[-1].bound == f">= {floor:g}"


@pytest.mark.parametrize("key,floor", FLOORS)
def test_listed_crossing_just_over_its_floor_misses_at_most_the_limit(key, floor):
    found = sizing.misses(candidate(**{key: floor + 0.001}))
    assert [(miss.what, miss.hard) for miss in found] == [(key.replace("__", "."), True)] * held_at_the_limit(key)


@pytest.mark.parametrize("key", ["ss_cold__f3db_ghz", "ss_cold_1v08__s21_1g_db"])
def test_candidate_past_a_floor_ranks_after_one_that_holds_it_in_either_order(key):
    # the candidate past the floor is the nearer to the S21 bound at ss_typ_hot, which it misses by less
    floor = dict(FLOORS)[key]
    holds = candidate(0, **{key: floor + 0.001}, ss_typ_hot__s21_1g_db=11.8)
    past = candidate(1, **{key: floor - 0.001}, ss_typ_hot__s21_1g_db=11.95)
    assert [result.index for result in sizing.rank([holds, past])] == [0, 1]
    assert [result.index for result in sizing.rank([past, holds])] == [0, 1]


def test_missing_crossing_fails_the_candidate():
    result = candidate()
    del result.figures["ss_bcs_hot"]
    assert any(miss.what.startswith("ss_bcs_hot.") and miss.hard for miss in sizing.misses(result))


def test_headroom_just_under_its_target_is_a_soft_miss():
    result = candidate()
    result.figures["ss_hot"]["headroom_low"] = dict(result.figures["ss_hot"]["headroom_low"], p1=0.079)
    assert [(miss.what, miss.hard) for miss in sizing.misses(result)] == [("ss_hot.headroom_low.p1", False)]


def test_device_out_of_saturation_is_a_hard_miss():
    result = candidate()
    result.figures["ff_hot"]["headroom_low"] = dict(result.figures["ff_hot"]["headroom_low"], core_k=-0.001)
    assert [(miss.what, miss.hard) for miss in sizing.misses(result)] == [("ff_hot.headroom_low.core_k", True)]


@pytest.mark.parametrize("value,hard", [(11.64, False), (11.66, True)])
def test_current_just_past_the_extraction_allowance_is_a_hard_miss(value, hard):
    found = sizing.misses(candidate(ff_hot__idd_ma=value))
    assert [(miss.what, miss.hard) for miss in found] == [("ff_hot.idd_ma", hard)]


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
    margin = candidate(2, ss_hot__s21_1g_db=12.1)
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


def test_fewer_limits_missed_ranks_first_in_either_order():
    one = candidate(0, ss_typ_hot__s21_1g_db=11.0)
    two = candidate(1, ss_typ_hot__s21_1g_db=11.95, ff_wcs_cold__f3db_ghz=2.09)
    assert [result.index for result in sizing.rank([one, two])] == [0, 1]
    assert [result.index for result in sizing.rank([two, one])] == [0, 1]


def test_locked_limit_missed_ranks_after_two_crossings_missed_in_either_order():
    locked = candidate(0, ff_hot__idd_ma=12.01)
    crossings = candidate(1, ss_bcs_hot__s21_1g_db=11.5, ss_cold__f3db_ghz=1.9)
    assert [result.index for result in sizing.rank([locked, crossings])] == [1, 0]
    assert [result.index for result in sizing.rank([crossings, locked])] == [1, 0]


def test_miss_at_a_gated_crossing_ranks_after_two_listed_ones_in_either_order():
    gated = candidate(0, ss_typ_hot__s21_1g_db=11.9)
    listed = candidate(1, ss_bcs_hot__s21_1g_db=11.5, ss_cold__f3db_ghz=2.09)
    assert [result.index for result in sizing.rank([gated, listed])] == [1, 0]
    assert [result.index for result in sizing.rank([listed, gated])] == [1, 0]


def test_limit_missed_by_less_with_a_saturated_device_ranks_last_in_either_order():
    near = candidate(0, ss_bcs_hot__s21_1g_db=11.8)
    near.figures["ff_hot"]["headroom_low"] = dict(near.figures["ff_hot"]["headroom_low"], core_k=-0.05)
    far = candidate(1, ss_bcs_hot__s21_1g_db=11.6)
    assert [result.index for result in sizing.rank([near, far])] == [1, 0]
    assert [result.index for result in sizing.rank([far, near])] == [1, 0]


def test_candidate_whose_run_breaks_is_never_passed(tmp_path, monkeypatch):
    def broken(folder, timeout=120):
        raise evaluation.EvaluationError("ngspice exited 1")
    monkeypatch.setattr(evaluation, "simulate", broken)
    result = sizing.evaluate(0, sizing.start_point(), [evaluation.corners()["tt"]], folder=tmp_path)
    assert result.error
    assert sizing.ranking_key(result)[0] == 2



# START POINT AND SEARCH SPACE

def test_start_point_meets_the_gain_relation():
    sizes = sizing.start_point()
    rf = design.feedback_ohms(sizing.placements(sizes))
    gm3 = 1 / sizing.RS
    gm2 = sizing.PATH_RATIO_START * cancelling_gm2(gm3, rf)
    gain = output_gain(gm2, gm3, first_stage_gain(rf, 1e12, 1 / sizing.RS), 1 / sizing.RS)
    assert 20 * math.log10(gain) == pytest.approx(sizing.S21_MIN, abs=0.1)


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


# CORNERS OF THE SEARCH

# The crossings that signoff/lna_crossings.toml names itself, beside those of the configuration it includes
OWN_CROSSINGS = [entry["name"] for entry in tomllib.loads((ROOT / "signoff" / "lna_crossings.toml").read_text())["corner"]]


def configuration(tmp_path, corners):
    path = tmp_path / "crossings.toml"
    text = 'include = "signoff/lna.toml"\n'
    for name in corners:
        text += f'[[corner]]\nname = "{name}"\nprocess = "ss"\nvdd = 1.2\ntemp = -40\nres = "wcs"\ncap = "wcs"\n'
    path.write_text(text)
    return path


def test_search_reads_every_crossing_of_the_configuration():
    found = sizing.search_corners()
    assert [corner.name for corner in found] == list(sizing.SEARCHED)
    assert len(found) == 11


def test_listed_crossings_are_those_that_nothing_gates_on():
    assert set(sizing.LISTED) == set(OWN_CROSSINGS)


def test_crossing_missing_from_the_configuration_fails_the_start(tmp_path):
    assert "ss_bcs_hot" in OWN_CROSSINGS
    path = configuration(tmp_path, [name for name in OWN_CROSSINGS if name != "ss_bcs_hot"])
    with pytest.raises(sizing.SizingError, match="ss_bcs_hot"):
        sizing.search(((1, 1.1),), runs=tmp_path / "runs", jobs=1, config=path)


def test_corner_named_twice_fails_the_start(tmp_path):
    path = configuration(tmp_path, OWN_CROSSINGS + ["ss_cold"])
    with pytest.raises(sizing.SizingError, match="ss_cold a second time"):
        sizing.search(((1, 1.1),), runs=tmp_path / "runs", jobs=1, config=path)


def test_locked_corner_named_again_by_the_crossings_fails_the_start(tmp_path):
    path = configuration(tmp_path, OWN_CROSSINGS + ["ss_hot"])
    with pytest.raises(sizing.SizingError, match="ss_hot a second time"):
        sizing.search_corners(path)


# DESIGN POINT

def test_closure_search_starts_from_the_extracted_design_point(tmp_path):
    start = evaluation.parasitics().design
    ranked, _ = sizing.search(((1, 1.1),), runs=tmp_path, jobs=1, start=start)
    assert [result.sizes for result in ranked] == [start]
    assert not ranked[0].error


def test_design_point_is_one_the_search_builds():
    chosen = design.load()
    assert sizing.placements(sizing.sizes_of(chosen)) == chosen


def test_design_point_is_reproduced(tmp_path):
    out = tmp_path / "lna.toml"
    subprocess.run([sys.executable, "-m", "locwell.lna.sizing", "--out", str(out), "--runs", str(tmp_path / "runs")],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    assert out.read_text() == (ROOT / "design" / "lna.toml").read_text()


