import pytest

from locwell.lna import evaluation, netlist, parasitics
from locwell.lna.evaluation import EvaluationError
from locwell.lna.parasitics import ParasiticsError, lumped_capacitance, series_resistance

GROUND = ["Cg0 IN VSS 1f", "Cg1 X VSS 2f", "Cg2 G3 VSS 3f", "Cg3 OUT VSS 4f"]


def written(tmp_path, elements):
    path = tmp_path / "lna.spice"
    path.write_text("\n".join([".subckt lna IN OUT VDD VSS"] + elements + [".ends lna", ""]))
    return netlist.read(path)


def nmos(name, drain, gate, source):
    return f"{name} {drain} {gate} {source} VSS sg13_lv_nmos w=2u l=0.13u"


def femto(values):
    return {key: value * 1e-15 for key, value in values.items()}


# CAPACITANCE

@pytest.mark.parametrize("first,second,pair", [
    ("X", "G3", ("X", "G3")), ("G3", "X", ("X", "G3")),
    ("IN", "OUT__a", ("IN", "OUT")), ("OUT__a", "IN", ("IN", "OUT")),
])
def test_coupling_goes_under_the_pair_in_node_order(tmp_path, first, second, pair):
    ground, coupling = lumped_capacitance(written(tmp_path, GROUND + [f"Cw0 {first} {second} 10f"]))
    assert coupling == pytest.approx({pair: 10e-15})
    assert ground == pytest.approx(femto({"IN": 1, "X": 2, "G3": 3, "OUT": 4}))


def test_capacitance_to_other_nets_adds_to_ground_at_either_end(tmp_path):
    ground, coupling = lumped_capacitance(written(tmp_path, GROUND + [
        "Cw0 IN__a VDD 5f", "Cw1 untied_substrate X 6f", "Cw2 IN_1 VSS 100f", "Cw3 VDD VSS 100f"]))
    assert coupling == {}
    assert ground == pytest.approx(femto({"IN": 6, "X": 8, "G3": 3, "OUT": 4}))


def test_capacitor_between_pieces_of_one_node_is_left_out(tmp_path):
    ground, coupling = lumped_capacitance(written(tmp_path, GROUND + ["Cw0 X__a X 7f"]))
    assert coupling == {}
    assert ground == pytest.approx(femto({"IN": 1, "X": 2, "G3": 3, "OUT": 4}))


def test_node_with_no_capacitance_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no capacitance on G3"):
        lumped_capacitance(written(tmp_path, [line for line in GROUND if " G3 " not in line]))


# SERIES RESISTANCE

def test_two_gates_at_the_ends_of_parallel_resistors(tmp_path):
    source = written(tmp_path, ["Rw0 IN IN__a 10", "Rw1 IN IN__b 30",
                                nmos("X1", "VSS", "IN__a", "VSS"), nmos("X2", "VSS", "IN__b", "VSS")])
    assert series_resistance(source, "IN") == pytest.approx(10 * 30 / (10 + 30), rel=1e-12)


def test_gate_at_the_end_of_a_chain(tmp_path):
    # IN feeds gates only, so the drain of X2 halfway along does not count
    source = written(tmp_path, ["Rw0 IN IN__a 10", "Rw1 IN__a IN__b 20",
                                nmos("X1", "VSS", "IN__b", "VSS"), nmos("X2", "IN__a", "X", "VSS")])
    assert series_resistance(source, "IN") == pytest.approx(30, rel=1e-12)


def test_gate_behind_an_unbalanced_bridge(tmp_path):
    r1, r2, r3, r4, r5 = 10, 20, 30, 40, 50
    source = written(tmp_path, [f"Rw1 IN IN__c {r1}", f"Rw2 IN IN__d {r2}", f"Rw3 IN__c IN__g {r3}",
                                f"Rw4 IN__d IN__g {r4}", f"Rw5 IN__c IN__d {r5}", nmos("X1", "VSS", "IN__g", "VSS")])
    expected = (r1 * r2 * (r3 + r4) + r3 * r4 * (r1 + r2) + r5 * (r1 + r3) * (r2 + r4)) / \
        ((r1 + r2) * (r3 + r4) + r5 * (r1 + r2 + r3 + r4))
    assert series_resistance(source, "IN") == pytest.approx(expected, rel=1e-12)


def test_port_that_feeds_no_terminal_fails(tmp_path):
    source = written(tmp_path, ["Rw0 IN IN__a 10", nmos("X1", "IN__a", "X", "VSS")])
    with pytest.raises(ParasiticsError, match="no transistor terminal that IN feeds"):
        series_resistance(source, "IN")


@pytest.mark.parametrize("piece", [
    ["Rw1 IN__b IN__g 10"],
    ["Rw1 IN__b IN__c 3", "Rw2 IN__c IN__g 7", "Rw3 IN__g IN__b 11"],
])
def test_wiring_in_two_pieces_fails(tmp_path, piece):
    source = written(tmp_path, ["Rw0 IN IN__a 10"] + piece + [nmos("X1", "VSS", "IN__g", "VSS")])
    with pytest.raises(ParasiticsError, match="not one piece"):
        series_resistance(source, "IN")


@pytest.mark.parametrize("ohms", ["2.5q", "0"])
def test_garbled_resistor_fails(tmp_path, ohms):
    source = written(tmp_path, [f"Rw0 IN IN__a {ohms}", nmos("X1", "VSS", "IN__a", "VSS")])
    with pytest.raises(ParasiticsError, match="cannot read the resistor"):
        series_resistance(source, "IN")


# FILE

FOUND = {
    "capacitance": {"IN": 38.0, "X": 50.0, "G3": 39.5, "OUT": 39.25},
    "coupling": {"X G3": 12.5, "IN OUT": 0.5},
    "series": {"IN": 7.5, "OUT": 3.1, "VSS": 0.0, "VDD": 2.125},
}
SIZES = {"m1": 70, "rf": 8900, "cc": 8}


def parasitics_file(tmp_path, old=None, new=None):
    text = parasitics.text(FOUND, "lna.spice", SIZES)
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "parasitics.toml"
    path.write_text(text)
    return path


def test_text_reads_back_through_the_evaluation(tmp_path):
    model = evaluation.parasitics(parasitics_file(tmp_path))
    assert model.capacitance == pytest.approx(femto(FOUND["capacitance"]), rel=1e-12)
    assert model.coupling == pytest.approx({("X", "G3"): 12.5e-15, ("IN", "OUT"): 0.5e-15}, rel=1e-12)
    assert model.series == pytest.approx(FOUND["series"], rel=1e-12)
    assert model.design == SIZES


def test_evaluation_fails_on_a_missing_file(tmp_path):
    with pytest.raises(EvaluationError, match="no parasitics at"):
        evaluation.parasitics(tmp_path / "parasitics.toml")


@pytest.mark.parametrize("old,new,message", [
    ("[series]", "[resistance]", r"no \[series\] table"),
    ("X = 50.00", "X = -50.00", "not a number of at least zero"),
    ("X = 50.00", "X = nan", "not a number of at least zero"),
    ("X = 50.00", "Y = 50.00", "names no node"),
    ('"X G3" = 12.50', '"X" = 12.50', "names no pair of nodes"),
    ("[design]", "[sizes]", r"no \[design\] table"),
    ("m1 = 70", "m1 = 70.5", r"no \[design\] table of whole sizes"),
])
def test_evaluation_fails_on_a_broken_file(tmp_path, old, new, message):
    with pytest.raises(EvaluationError, match=message):
        evaluation.parasitics(parasitics_file(tmp_path, old, new))
