import math
from itertools import combinations

import pytest

from locwell.lna import loss_budget, netlist
from locwell.lna.evaluation import corners
from locwell.lna.extraction import read_values
from locwell.lna.loss_budget import AGREEMENT, GROUPS, BudgetError, compare, contributor, stripped
from locwell.lna.netlist import NetlistError
from locwell.magic import ROOT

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
CASES = ROOT / "tests" / "cases"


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


def test_capacitor_touching_the_chosen_net_is_halved_once_at_either_end_or_both(tmp_path):
    lines = body(stripped(written(tmp_path, ELEMENTS), VARIANTS["c_half_OUT"]))
    assert [line for line in lines if line.startswith("C")] == [
        "Cw0 OUT__a VSS 5e-16",
        "Cw1 VSS OUT 1e-15",
        "Cw2 IN X 3f",
        "Cw3 OUT_1 VSS 4f",
        "Cw4 OUT__a OUT__b 2.5e-15",
    ]
    assert [line for line in lines if not line.startswith("C")] == \
        [line for line in ELEMENTS.splitlines() if not line.startswith("C")]


@pytest.mark.parametrize("capacitor", ["Cw0 OUT__a VSS one", "Cw0 OUT__a VSS -1f", "Cw0 OUT__a VSS 1f m=2",
                                       "Cw0 OUT__a VSS 1e999"])
def test_garbled_capacitor_on_a_halved_net_fails(tmp_path, capacitor):
    source = written(tmp_path, capacitor + "\n")
    with pytest.raises(NetlistError, match="cannot scale the capacitor"):
        stripped(source, VARIANTS["c_half_OUT"])


def test_garbled_capacitor_on_another_net_is_left_as_it_is(tmp_path):
    lines = body(stripped(written(tmp_path, "Cw0 IN VSS one\n"), VARIANTS["c_half_OUT"]))
    assert lines == ["Cw0 IN VSS one"]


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
        {f"{kind}_{group}" for kind in loss_budget.KINDS for group in GROUPS}
    assert VARIANTS["c_bias"].capacitance == loss_budget.BIAS and VARIANTS["c_bias"].resistance == ()
    assert VARIANTS["r_bias"].resistance == loss_budget.BIAS and VARIANTS["r_bias"].capacitance == ()
    assert VARIANTS["c_half_bias"].halved == loss_budget.BIAS and VARIANTS["c_half_bias"].capacitance == () and \
        VARIANTS["c_half_bias"].resistance == ()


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
    "c_half_OUT": [series(10), series(50), shunt(0.5e-12), series(10), shunt(1.5e-12)],
    "no_capacitance": [series(10), series(50), series(10), shunt(1.5e-12)],
    "no_resistance": [series(50), shunt(1e-12), shunt(1.5e-12)],
    "no_wiring": [series(50), shunt(1.5e-12)],
}


# Two tolerances apart, so that no variant passes for another
def test_hand_values_of_the_variants_lie_two_tolerances_apart():
    values = [s21_db(sections) for sections in HAND.values()]
    assert all(abs(first - second) > 2 * TOLERANCE for first, second in combinations(values, 2))


@pytest.mark.parametrize("name", list(HAND))
def test_s21_at_1_ghz_of_each_variant_by_chain_matrices(tmp_path, name):
    source = tmp_path / "stand_in.spice"
    source.write_text(STAND_IN)
    text = stripped(netlist.read(source), VARIANTS[name])
    found = loss_budget.run((text, corners()["tt"], tmp_path / name))
    assert found["s21_1g_db"] == pytest.approx(s21_db(HAND[name]), abs=TOLERANCE)


# ONE POLE
# Cw0 of tests/cases/rc_pole.spice sees (Z0 + R1) in parallel with (Rw0 + Z0), 37.5 ohm. The bench measures 3 dB
# below the largest S21 in band, which lies at 0.1 GHz, so its -3 dB frequency sits a little below the pole.
POLE_OHMS = (Z0 + 50) * (10 + Z0) / (Z0 + 50 + 10 + Z0)
POLE_FARADS = 1.5e-12
BAND_START = 0.1e9
POLE_TOLERANCE = 0.01     # relative; the bench interpolates between 40 points a decade


def minus_3db(farads):
    pole = 1 / (2 * math.pi * POLE_OHMS * farads)
    return pole * math.sqrt(10 ** 0.3 * (1 + (BAND_START / pole) ** 2) - 1)


def test_hand_values_of_the_pole_before_and_after_halving():
    assert minus_3db(POLE_FARADS / 2) / 1e9 == pytest.approx(5.65, abs=0.01)
    assert minus_3db(POLE_FARADS) / 1e9 == pytest.approx(2.82, abs=0.01)


def test_halving_the_capacitor_of_one_pole_moves_it_by_the_hand_value(tmp_path):
    source = netlist.read(CASES / "rc_pole.spice")
    found = {name: loss_budget.run((stripped(source, VARIANTS[name]), corners()["tt"], tmp_path / name))["f3db_ghz"]
             for name in ("extracted", "c_half_OUT")}
    assert found["extracted"] * 1e9 == pytest.approx(minus_3db(POLE_FARADS), rel=POLE_TOLERANCE)
    assert found["c_half_OUT"] * 1e9 == pytest.approx(minus_3db(POLE_FARADS / 2), rel=POLE_TOLERANCE)
    shift = minus_3db(POLE_FARADS / 2) - minus_3db(POLE_FARADS)
    assert (found["c_half_OUT"] - found["extracted"]) * 1e9 == pytest.approx(shift, rel=2 * POLE_TOLERANCE)


# RANKING

BASE = {"s21_1g_db": 12.0, "f3db_ghz": 2.0, "s11_max_db": -9.0, "nf_max_db": 3.7}


def ranked_runs(figure, kind, moves, order=tuple(GROUPS)):
    """Runs of every variant at the base figures, but for figure of kind's variants, which move by moves."""
    runs = {name: dict(BASE) for name in ("extracted", "no_wiring", "no_capacitance", "no_resistance")}
    for group in order:
        for each in loss_budget.KINDS:
            figures = dict(BASE)
            if each == kind:
                figures[figure] += moves.get(group, 0.0)
            runs[f"{each}_{group}"] = figures
    return runs


@pytest.mark.parametrize("figure,moves,named", [
    ("s21_1g_db", {"X": 0.3, "VSS": 0.2}, "X"),
    ("s21_1g_db", {"X": 0.2, "VSS": 0.3}, "VSS"),
    ("f3db_ghz", {"IN": 0.05, "bias": 0.07}, "bias"),
    ("f3db_ghz", {"IN": 0.07, "bias": 0.05}, "IN"),
    ("s11_max_db", {"X": -0.5, "VSS": -0.2}, "X"),
    ("s11_max_db", {"X": -0.2, "VSS": -0.5}, "VSS"),
    ("nf_max_db", {"OUT": -0.1, "VDD": 0.9}, "OUT"),
    ("nf_max_db", {"OUT": 0.9, "VDD": -0.1}, "VDD"),
])
@pytest.mark.parametrize("kind", list(loss_budget.KINDS))
def test_contributor_is_the_group_that_moves_the_figure_furthest_toward_better(figure, moves, named, kind):
    group, move = contributor(ranked_runs(figure, kind, moves), figure, kind, "tt")
    assert group == named
    assert move == pytest.approx(moves[named])


@pytest.mark.parametrize("order", [tuple(GROUPS), tuple(reversed(GROUPS))])
@pytest.mark.parametrize("figure,sign", [("s21_1g_db", 1), ("s11_max_db", -1)])
def test_equal_moves_name_the_group_first_in_groups_whatever_the_order_of_runs(order, figure, sign):
    moves = {"VSS": sign * 0.2004, "X": sign * 0.2001}
    assert contributor(ranked_runs(figure, "c", moves, order), figure, "c", "tt")[0] == "X"


@pytest.mark.parametrize("figure,sign", [("s21_1g_db", 1), ("s11_max_db", -1)])
def test_move_just_past_a_printed_step_wins_over_the_group_first_in_groups(figure, sign):
    moves = {"VSS": sign * 0.2006, "X": sign * 0.2004}
    assert contributor(ranked_runs(figure, "c", moves), figure, "c", "tt")[0] == "VSS"


@pytest.mark.parametrize("move,named", [(0.0004, None), (0.0006, "G3"), (-0.3, None)])
def test_no_group_is_named_unless_a_move_toward_better_shows_when_printed(move, named):
    assert contributor(ranked_runs("s21_1g_db", "r", {"G3": move}), "s21_1g_db", "r", "tt")[0] == named


@pytest.mark.parametrize("variant", ["extracted", "c_half_X", "r_bias"])
def test_missing_figure_of_a_variant_fails_the_ranking(variant):
    runs = ranked_runs("nf_max_db", "c", {"X": -0.1})
    del runs[variant]["nf_max_db"]
    with pytest.raises(BudgetError, match=f"no nf_max_db of {variant} at ss_hot"):
        loss_budget.ranking(runs, "ss_hot")


def test_missing_variant_fails_the_ranking():
    runs = ranked_runs("nf_max_db", "c", {"X": -0.1})
    del runs["c_half_VSS"]
    with pytest.raises(BudgetError, match="of c_half_VSS at tt"):
        loss_budget.ranking(runs, "tt")


def test_report_names_the_commit_and_ranks_under_each_corner():
    found = {"tt": ranked_runs("s21_1g_db", "c_half", {"X": 0.25}),
             "ss_hot": ranked_runs("f3db_ghz", "r", {"OUT": 0.04})}
    text = loss_budget.report(found, "build/first/netlists/lna.spice", "make loss-budget FIRST=build/first",
                              "6b4471d")
    assert text.splitlines()[0] == (".. Generated by ``make loss-budget FIRST=build/first`` with "
                                    "locwell/lna/loss_budget.py from build/first/netlists/lna.spice, the extraction "
                                    "of the layout at commit 6b4471d.")
    tt, ss_hot = text.split("At tt:")[1].split("At ss_hot:")
    assert "The largest contributor at tt" in tt and "The largest contributor at ss_hot" in ss_hot
    assert "     - X (+0.250)" in tt and "OUT (+0.040)" not in tt and "     - none" in tt
    assert "     - OUT (+0.040)" in ss_hot and "X (+0.250)" not in ss_hot
    assert "with half the wiring capacitance of X" in tt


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


# The columns and keys of a values.csv from signoff sim --corner tt,ss_hot, as for the first layout's budget
def test_values_that_signoff_sim_writes_hold_the_extracted_row():
    values = read_values(CASES / "signoff_sim_values.csv")
    ss_hot = {"s21_1g_db": -4.5, "f3db_ghz": 1.4, "s11_max_db": -11.0, "nf_max_db": 3.5}
    compare({"tt": {"extracted": OURS}, "ss_hot": {"extracted": ss_hot}}, values)
    with pytest.raises(BudgetError, match="s21_1g_db at ss_hot"):
        compare({"tt": {"extracted": OURS}, "ss_hot": {"extracted": dict(ss_hot, s21_1g_db=-4.4)}}, values)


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
    ("garbled capacitor", "cannot scale the capacitor"),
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
        if case == "garbled capacitor":
            text = text.replace("Cw0 OUT__1 VSS 1p", "Cw0 OUT__1 VSS 1pp")
        netlist_path.write_text(text)
    if case != "missing values":
        values_path.write_text("row,where,value\n" + "".join(
            f"{row},tt,{value}\n" for (row, _), value in signoff_values().items()))
    out = tmp_path / "budget.rst"

    assert loss_budget.main([str(netlist_path), str(values_path), "--out", str(out), "--corners", "tt",
                             "--runs", str(tmp_path / "runs")]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
