import pytest

from locwell.lna import design, evaluation
from locwell.lna.relations import cancelling_gm2, path_ratio, relations


def test_full_cancellation_gives_a_path_ratio_of_one():
    gm3 = 0.02
    assert path_ratio(cancelling_gm2(gm3, 400.0), gm3, 400.0) == pytest.approx(1.0)


def test_relations_agree_with_the_simulated_design_point(tmp_path):
    chosen = design.load()
    figures = evaluation.figures_at(chosen, [evaluation.corners()["tt"]], tmp_path)["tt"]
    predicted = relations(figures, chosen)
    zin = complex(*figures["zin_ohm"][0.2])
    first_stage = complex(*figures["x_gain"][0.2])
    gain = complex(*figures["out_gain"][0.2])
    assert predicted["zin_ohm"] == pytest.approx(abs(zin), rel=0.15)
    assert abs(predicted["first_stage_gain"]) == pytest.approx(abs(first_stage), rel=0.15)
    assert predicted["first_stage_gain"] < 0 and first_stage.real < 0
    assert predicted["gain"] == pytest.approx(abs(gain), rel=0.15)


def test_path_ratio_agrees_with_the_simulated_path_gains(tmp_path):
    # The relation takes r from the simulated transconductances; the path gains come from a test current into X
    chosen = design.load()
    corner = evaluation.corners()["tt"]
    figures = evaluation.figures_at(chosen, [corner], tmp_path / "op")["tt"]
    predicted = relations(figures, chosen)["path_ratio"]
    measured = evaluation.path_gains(chosen, corner, tmp_path / "paths")["ratio"]
    assert measured.real > 0
    assert abs(measured) == pytest.approx(predicted, rel=0.15)
