import shutil
import subprocess
import sys

import pytest

from locwell.lna import node_caps
from locwell.lna import netlist
from locwell.lna.netlist import NetlistError
from locwell.lna.node_caps import NODES, node_farads, read_capacitors
from locwell.magic import ROOT, Cell

CASES = ROOT / "tests" / "cases"
CASE = CASES / "lna_extracted.spice"
CASE_TOTALS = {"IN": 38.0, "X": 50.0, "G3": 39.5, "OUT": 39.0}  # fF, the sums that the case gives in its comments

# Metal1 to substrate area capacitance CAMET1SUB, the target of 31 to 43 aF/um2, from the SG13G2 Process
# Specification Rev. 1.2, section 2.17 Parasitic Capacitances. The specification gives no fringe figure.
METAL1_SUBSTRATE_AF_PER_UM2 = 37.0


def totals(path):
    capacitors = read_capacitors(path)
    return {node: node_farads(capacitors, node) * 1e15 for node in NODES}


def written(tmp_path, capacitors):
    """An extraction of lna in signoff's format holding only the given capacitors."""
    lines = ["* lna, extracted by Magic", ".subckt lna IN OUT VDD VSS"]
    lines += [f"Cw{n} {a} {b} {value}" for n, (a, b, value) in enumerate(capacitors)]
    lines += [".ends lna", ""]
    path = tmp_path / "lna.spice"
    path.write_text("\n".join(lines))
    return path


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "lna.spice"
    path.write_text(text.replace(old, new))
    return path


def verdicts(capsys, path):
    model = path.parent / "parasitics.toml"
    model.write_text("[design]\nm1 = 79\n[capacitance]\nIN = 120\nX = 60\nG3 = 60\nOUT = 60\n[coupling]\n[series]\n")
    assert node_caps.main([str(path), "--model", str(model)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == list(NODES)
    return {line.split()[0]: line for line in lines}


# SUMS

def test_sums_of_the_case_netlist():
    assert totals(CASE) == pytest.approx(CASE_TOTALS)


def test_case_holds_devices_pieces_and_continuations():
    text = CASE.read_text()
    assert "cap_cmim" in text and "sg13_lv_nmos" in text
    assert "X__label4xt0 X__label4xt1" in text
    assert "\n+ VSS 4f" in text


@pytest.mark.parametrize("word,value", [
    ("20f", 20e-15), ("12.5F", 12.5e-15), ("7fF", 7e-15), ("2500a", 2.5e-15), ("0.0005p", 0.5e-15),
    ("1.5e-14", 15e-15), ("3E-14", 30e-15), (".5f", 0.5e-15), ("0", 0.0),
])
def test_values_and_suffixes(word, value):
    assert netlist.value(word) == pytest.approx(value, rel=1e-9, abs=0)


@pytest.mark.parametrize("word", ["25.5q", "1e", "f", "", "nan", "1.2.3", "1f5"])
def test_values_that_do_not_read(word):
    assert netlist.value(word) is None


@pytest.mark.parametrize("first,second", [("X", "G3"), ("G3", "X")])
def test_coupling_counts_on_both_nodes_in_either_order(tmp_path, first, second):
    path = written(tmp_path, [(first, second, "10f"), ("IN", "VSS", "1f"), ("X", "VSS", "2f"),
                              ("G3__label5xt0", "VSS", "3f"), ("OUT", "VSS", "4f")])
    assert totals(path) == pytest.approx({"IN": 1.0, "X": 12.0, "G3": 13.0, "OUT": 4.0})


# AGAINST THE SIZING'S MODEL

@pytest.mark.parametrize("node,value,over", [
    ("X", "60.1f", True), ("X", "59.9f", False), ("X", "60f", False),
    ("IN", "120.1f", True), ("IN", "119.9f", False), ("OUT", "60.1f", True), ("G3", "59.9f", False),
])
def test_node_at_its_allowance(tmp_path, capsys, node, value, over):
    path = written(tmp_path, [(name, "VSS", value if name == node else "10f") for name in NODES])
    found = verdicts(capsys, path)
    assert ("OVER" in found[node]) == over
    assert not any("OVER" in line for name, line in found.items() if name != node)
    if over:
        assert "OVER by 0.10 fF" in found[node]


@pytest.mark.parametrize("x,g3", [("61f", "59f"), ("59f", "61f")])
def test_over_flag_follows_its_own_node_in_both_orders(tmp_path, capsys, x, g3):
    path = written(tmp_path, [("IN", "VSS", "10f"), ("X", "VSS", x), ("G3", "VSS", g3), ("OUT", "VSS", "10f")])
    found = verdicts(capsys, path)
    assert ("OVER" in found["X"]) == (x == "61f")
    assert ("OVER" in found["G3"]) == (g3 == "61f")


def test_command_line_prints_the_case_and_exits_0():
    result = subprocess.run([sys.executable, "-m", "locwell.lna.node_caps", str(CASE)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1].split()[:3] == ["X", "50.00", "fF"]


# ERRORS

def test_missing_file_fails(tmp_path, capsys):
    assert node_caps.main([str(tmp_path / "lna.spice")]) == 1
    assert "no netlist at" in capsys.readouterr().err


def test_empty_file_fails(tmp_path):
    path = tmp_path / "lna.spice"
    path.write_text("\n  \n")
    with pytest.raises(NetlistError, match="is empty"):
        read_capacitors(path)


def test_missing_net_fails(tmp_path, capsys):
    path = edited(tmp_path, "G3", "G4")
    assert node_caps.main([str(path)]) == 1
    assert "no capacitor on net G3" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["Cw10 OUT VSS 25.5q", "Cw10 OUT VSS", "Cw10 OUT VSS 25.5f m=2", "Cw10 OUT VSS nan"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(NetlistError, match="cannot read the capacitor"):
        read_capacitors(edited(tmp_path, "Cw10 OUT VSS 25.5f", line))


@pytest.mark.parametrize("value", ["1e999", "-25.5f"])
def test_infinite_or_negative_value_fails(tmp_path, value):
    with pytest.raises(NetlistError, match=f"has the value {value}"):
        read_capacitors(edited(tmp_path, "Cw10 OUT VSS 25.5f", f"Cw10 OUT VSS {value}"))


def test_no_subcircuit_lna_fails(tmp_path):
    with pytest.raises(NetlistError, match="no subcircuit lna"):
        read_capacitors(edited(tmp_path, ".subckt lna ", ".subckt amp "))


def test_subcircuit_without_ends_fails(tmp_path):
    with pytest.raises(NetlistError, match="has no .ends"):
        read_capacitors(edited(tmp_path, ".ends lna", ""))


def test_continuation_with_nothing_before_it_fails(tmp_path):
    path = tmp_path / "lna.spice"
    path.write_text("* lna\n+ VSS 4f\n")
    with pytest.raises(NetlistError, match="continuation"):
        read_capacitors(path)


# ONE WIRE AGAINST THE PROCESS FIGURE

def test_metal1_plate_matches_the_process_figure(tmp_path):
    # Metal1, because the specification gives a substrate capacitance for it alone. The plate is 200 um by 50 um,
    # so Magic's fringe term (about 40 aF/um of edge) adds only some 5% to the area term.
    length, width = 200_000, 50_000
    cell = Cell("metal1_plate")
    cell.paint("m1", 0, 0, length, width)
    cell.label("W", "m1", 0, 0, 1000, width)
    cell.label("W", "m1", length - 1000, 0, length, width, port=False)
    cell.build(tmp_path / "build")

    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    result = subprocess.run(
        [signoff, "extract", "tests/cases/metal1_plate.toml", "metal1_plate", "-D", f"build={tmp_path / 'build'}",
         "--out", str(tmp_path / "signoff"), "--to", str(tmp_path / "extracted")],
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    capacitors = read_capacitors(tmp_path / "extracted" / "metal1_plate.spice", cell="metal1_plate")
    assert {b if a == "W" else a for a, b, _ in capacitors} == {"untied_substrate"}
    measured_ff = node_farads(capacitors, "W") * 1e15
    from_area_ff = length * width * 1e-6 * METAL1_SUBSTRATE_AF_PER_UM2 * 1e-3
    assert measured_ff == pytest.approx(from_area_ff, rel=0.2, abs=0)


def test_missing_model_fails(tmp_path, capsys):
    assert node_caps.main([str(CASE), "--model", str(tmp_path / "parasitics.toml")]) == 1
    assert "no parasitics at" in capsys.readouterr().err
