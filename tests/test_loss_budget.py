import math
from itertools import combinations

import pytest

from locwell.lna import loss_budget, netlist
from locwell.lna.evaluation import corners
from locwell.lna.loss_budget import AGREEMENT, BudgetError, compare, stripped

VARIANTS = {variant.name: variant for variant in loss_budget.variants()}

# STAND-INS

SHUNT = """.subckt shunt A B
C1 A B 1.5p
.ends shunt
"""

# OUT in three pieces and IN in two, joined through R1, a device between the two nets
ELEMENTS = """Rw0 OUT__a OUT 1
Rw1 OUT__b OUT__a 2
Rw2 IN IN__a 3
R1 IN__a OUT__b 50
Cw0 OUT__a VSS 1f
Cw1 VSS OUT 2f
Cw2 IN X 3f
Cw3 OUT_1 VSS 4f
Cw4 OUT__a OUT__b 5f
Rfloat0 net_1 0 1e15
X0 OUT__b IN__a VSS VSS sg13_lv_nmos w=2u l=0.13u
"""

# The 1.5 pF of the shunt lies inside a subcircuit of its own, so every variant keeps it and S21 falls 3 dB
STAND_IN = SHUNT + """.subckt lna IN OUT VDD VSS
Rw0 IN IN__1 10
R1 IN__1 OUT__1 50
Rw1 OUT__1 OUT 10
Cw0 OUT__1 VSS 1p
XC OUT VSS shunt
R2 VDD VSS 1k
.ends lna
"""

BLOCK = 1e-9
Z0 = 50.0
FREQUENCY = 1e9
TOLERANCE = 0.01     # dB


def written(tmp_path, elements, before=SHUNT, after=".end\n"):
    path = tmp_path / "lna.spice"
    path.write_text(f"{before}.subckt lna IN OUT VDD VSS\n{elements}.ends lna\n{after}")
    return netlist.read(path)


def body(text):
    lines = text.splitlines()
    return lines[lines.index(".subckt lna IN OUT VDD VSS") + 1:lines.index(".ends lna")]


# VARIANTS

def test_capacitor_touching_the_chosen_net_goes_at_either_end(tmp_path):
    lines = body(stripped(written(tmp_path, ELEMENTS), VARIANTS["c_OUT"]))
    assert [line for line in lines if line.startswith("C")] == ["Cw2 IN X 3f", "Cw3 OUT_1 VSS 4f"]
    assert [line for line in lines if not line.startswith("C")] == \
        [line for line in ELEMENTS.splitlines() if not line.startswith("C")]


def test_all_capacitance_takes_every_capacitor_and_no_resistor(tmp_path):
    lines = body(stripped(written(tmp_path, ELEMENTS), VARIANTS["no_capacitance"]))
    assert lines == [line for line in ELEMENTS.splitlines() if not line.startswith("C")]


def test_wiring_resistance_of_out_shorts_into_the_port_name(tmp_path):
    lines = body(stripped(written(tmp_path, ELEMENTS), VARIANTS["r_OUT"]))
    assert lines == [
        "Rw2 IN IN__a 3",
        "R1 IN__a OUT 50",
        "Cw0 OUT VSS 1f",
        "Cw1 VSS OUT 2f",
        "Cw2 IN X 3f",
        "Cw3 OUT_1 VSS 4f",
        "Rfloat0 net_1 0 1e15",
        "X0 OUT IN__a VSS VSS sg13_lv_nmos w=2u l=0.13u",
    ]


def test_all_resistance_shorts_every_net_and_keeps_resistors_between_nets(tmp_path):
    lines = body(stripped(written(tmp_path, ELEMENTS), VARIANTS["no_resistance"]))
    assert lines == [
        "R1 IN OUT 50",
        "Cw0 OUT VSS 1f",
        "Cw1 VSS OUT 2f",
        "Cw2 IN X 3f",
        "Cw3 OUT_1 VSS 4f",
        "Rfloat0 net_1 0 1e15",
        "X0 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u",
    ]


@pytest.mark.parametrize("wiring", ["Rw0 OUT__a OUT 1\nRw1 OUT__b OUT__a 2\n",
                                    "Rw1 OUT__a OUT__b 2\nRw0 OUT OUT__a 1\n"])
def test_port_name_wins_whichever_order_the_pieces_merge_in(tmp_path, wiring):
    lines = body(stripped(written(tmp_path, wiring + "X0 OUT__b IN VSS VSS sg13_lv_nmos w=2u l=0.13u\n"),
                          VARIANTS["r_OUT"]))
    assert lines == ["X0 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u"]


def test_statements_outside_the_subcircuit_stay(tmp_path):
    text = stripped(written(tmp_path, ELEMENTS), VARIANTS["no_wiring"])
    assert text == SHUNT + ".subckt lna IN OUT VDD VSS\n" + "\n".join([
        "R1 IN OUT 50",
        "Rfloat0 net_1 0 1e15",
        "X0 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u",
    ]) + "\n.ends lna\n.end\n"


def test_variants_hold_the_whole_set_and_one_of_each_kind_per_group():
    names = [variant.name for variant in loss_budget.variants()]
    assert len(names) == len(set(names))
    assert set(names) == {"extracted", "no_wiring", "no_capacitance", "no_resistance"} | \
        {f"{kind}_{group}" for kind in "cr" for group in loss_budget.GROUPS}
    assert VARIANTS["c_bias"].capacitance == loss_budget.BIAS and VARIANTS["c_bias"].resistance == ()
    assert VARIANTS["r_bias"].resistance == loss_budget.BIAS and VARIANTS["r_bias"].capacitance == ()


# HAND CALCULATION
# Chain matrices from port 1 to port 2: the two DC blocks around what each variant leaves of the stand-in.

def series(ohms):
    return 1, ohms, 0, 1


def shunt(farads):
    return 1, 0, 2j * math.pi * FREQUENCY * farads, 1


def s21_db(sections):
    a, b, c, d = 1, 0, 0, 1
    block = series(1 / (2j * math.pi * FREQUENCY * BLOCK))
    for a2, b2, c2, d2 in [block] + sections + [block]:
        a, b, c, d = a * a2 + b * c2, a * b2 + b * d2, c * a2 + d * c2, c * b2 + d * d2
    return 20 * math.log10(abs(2 / (a + b / Z0 + c * Z0 + d)))


HAND = {
    "extracted": [series(10), series(50), shunt(1e-12), series(10), shunt(1.5e-12)],
    "no_capacitance": [series(10), series(50), series(10), shunt(1.5e-12)],
    "no_resistance": [series(50), shunt(1e-12), shunt(1.5e-12)],
    "no_wiring": [series(50), shunt(1.5e-12)],
}


# Two tolerances apart, so that no variant passes for another
def test_hand_values_of_the_four_variants_lie_two_tolerances_apart():
    values = [s21_db(sections) for sections in HAND.values()]
    assert all(abs(first - second) > 2 * TOLERANCE for first, second in combinations(values, 2))


@pytest.mark.parametrize("name", list(HAND))
def test_s21_at_1_ghz_of_each_variant_by_chain_matrices(tmp_path, name):
    source = tmp_path / "stand_in.spice"
    source.write_text(STAND_IN)
    text = stripped(netlist.read(source), VARIANTS[name])
    found = loss_budget.run((text, corners()["tt"], tmp_path / name))
    assert found["s21_1g_db"] == pytest.approx(s21_db(HAND[name]), abs=TOLERANCE)


# AGREEMENT WITH SIGNOFF

OURS = {"s21_1g_db": -4.0, "f3db_ghz": 1.5, "s11_max_db": -12.0, "nf_max_db": 3.0}
ROWS = {figure: row for figure, (_, _, row) in loss_budget.FIGURES.items()}


def signoff_values(figure=None, shift=0.0):
    return {(ROWS[name], "tt"): value + (shift if name == figure else 0.0) for name, value in OURS.items()}


@pytest.mark.parametrize("figure", list(OURS))
@pytest.mark.parametrize("sign", [1, -1])
def test_values_within_the_agreement_pass(figure, sign):
    compare({"tt": {"extracted": OURS}}, signoff_values(figure, sign * 0.99 * AGREEMENT[figure]))


@pytest.mark.parametrize("figure", list(OURS))
@pytest.mark.parametrize("sign", [1, -1])
def test_value_just_past_the_agreement_fails(figure, sign):
    with pytest.raises(BudgetError, match=f"{figure} at tt"):
        compare({"tt": {"extracted": OURS}}, signoff_values(figure, sign * 1.01 * AGREEMENT[figure]))


def test_missing_row_in_the_values_fails():
    values = signoff_values()
    del values[("bw", "tt")]
    with pytest.raises(BudgetError, match="no bw at tt"):
        compare({"tt": {"extracted": OURS}}, values)


# COMMAND LINE

@pytest.mark.parametrize("case,message", [
    ("missing netlist", "no netlist at"),
    ("no subcircuit lna", "no subcircuit lna"),
    ("garbled element", "cannot read the element"),
    ("missing values", "no values file at"),
])
def test_main_fails_and_writes_no_report(tmp_path, capsys, case, message):
    netlist_path = tmp_path / "lna.spice"
    values_path = tmp_path / "values.csv"
    if case != "missing netlist":
        text = STAND_IN
        if case == "no subcircuit lna":
            text = text.replace("lna", "amp")
        if case == "garbled element":
            text = text.replace("R2 VDD VSS 1k", "R2 VDD VSS 1k\nQ1 OUT IN VSS npn")
        netlist_path.write_text(text)
    if case != "missing values":
        values_path.write_text("row,where,value\n" + "".join(
            f"{row},tt,{value}\n" for (row, _), value in signoff_values().items()))
    out = tmp_path / "budget.rst"

    assert loss_budget.main([str(netlist_path), str(values_path), "--out", str(out), "--corners", "tt",
                             "--runs", str(tmp_path / "runs")]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
