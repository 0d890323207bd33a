import math

import pytest

from locwell.lna import bias_study, design, evaluation
from locwell.lna.bias_study import StudyError


# SPREAD OF THE SUPPLY CURRENT

def test_unequal_currents_pick_the_same_largest_and_least_in_both_orders():
    first = {"tt": 8.0, "ss_hot": 7.0, "ff_hot": 11.0}
    second = dict(reversed(list(first.items())))
    for currents, names in ((first, ("tt", "ss_hot", "ff_hot")), (second, ("ff_hot", "ss_hot", "tt"))):
        largest, least, ratio = bias_study.spread(currents, names)
        assert (largest, least) == ("ff_hot", "ss_hot")
        assert ratio == pytest.approx(11.0 / 7.0)


def test_missing_corner_fails_the_spread():
    with pytest.raises(StudyError, match="ss_cold"):
        bias_study.spread({"tt": 8.0, "ff_hot": 11.0}, ("tt", "ff_hot", "ss_cold"))


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -1.0, None, "8.0", True])
def test_garbled_current_fails_the_spread(value):
    with pytest.raises(StudyError, match="tt"):
        bias_study.spread({"tt": value, "ff_hot": 11.0}, ("tt", "ff_hot"))


def test_no_corners_fails_the_spread():
    with pytest.raises(StudyError):
        bias_study.spread({"tt": 8.0}, ())


# DECK VARIANTS

@pytest.fixture(scope="module")
def lna_text():
    return design.render(design.load(), ["X", "G3"], extracted=True)


def test_fixed_current_takes_the_branch_off_pg(lna_text):
    text = bias_study.fixed_current(120e-6)(lna_text)
    assert "XBIAS_N VSS NG VSS VSS " in text
    assert "XBIAS_N PG NG" not in text
    assert "\nIPG PG VSS 0.00012\n.ends lna" in text


def test_inverse_rb_puts_a_copy_of_the_core_resistor_behind_the_source(lna_text):
    text = bias_study.inverse_rb(0.1)(lna_text)
    cell = bias_study.RB_LINE.findall(lna_text)[0]
    assert f"XRREF NREF NRS VSS {cell}" in text
    assert "FPG PG VSS VRSENSE 1" in text


def test_netlist_without_the_branch_line_fails(lna_text):
    with pytest.raises(StudyError, match="not one"):
        bias_study.fixed_current(1e-4)(lna_text.replace("XBIAS_N PG NG", "XBIAS_N PGX NG"))


def test_netlist_without_the_core_resistor_fails(lna_text):
    with pytest.raises(StudyError, match="RB lines"):
        bias_study.inverse_rb(0.1)(lna_text.replace("XRB NR VSS VSS", "XRB NR2 VSS VSS"))


# SECOND METHOD
# The reference current of inverse_rb at tt against the voltage over the resistor cell's nominal resistance, and the
# supply current of fixed_current against the core's when the core's own branch current is put in its place.

def test_reference_current_is_the_voltage_over_the_nominal_resistance(tmp_path):
    chosen = design.load()
    corner = evaluation.corners()["tt"]
    evaluation.figures_at(chosen, [corner], tmp_path, edit=bias_study.inverse_rb(0.1))
    amps = bias_study.reference_current(tmp_path / "tt" / "deck.raw")
    assert amps == pytest.approx(0.1 / chosen["rb"].cell.nominal_ohms(), rel=0.03)


def test_fixed_current_at_the_core_branch_current_gives_the_core_supply_current(tmp_path):
    chosen = design.load()
    corner = evaluation.corners()["tt"]
    core = evaluation.figures_at(chosen, [corner], tmp_path / "core")["tt"]
    amps = core["devices"]["bias_n"]["ids"]
    fixed = evaluation.figures_at(chosen, [corner], tmp_path / "fixed", edit=bias_study.fixed_current(amps))["tt"]
    assert fixed["idd_ma"] == pytest.approx(core["idd_ma"], rel=2e-3)
    assert fixed["s21_1g_db"] == pytest.approx(core["s21_1g_db"], abs=0.01)


def test_bisection_finds_the_turning_point_of_a_known_function():
    found = bias_study.bisect(1.0, 100.0, lambda value: value < 17.0)
    assert found == pytest.approx(17.0, rel=1e-5)
    assert bias_study.bisect(0.0, 1.0, lambda value: value < 0.25, geometric=False) == pytest.approx(0.25, abs=1e-6)


# INPUTS

def test_missing_crossings_run_fails_the_study(tmp_path, capsys):
    assert bias_study.main(["--crossings", str(tmp_path), "--out", str(tmp_path / "report.rst")]) == 1
    assert "ss_cold_1.2" in capsys.readouterr().err
    assert not (tmp_path / "report.rst").exists()
