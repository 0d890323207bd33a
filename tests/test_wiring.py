import subprocess
import sys
from pathlib import Path

import pytest

from locwell import wiring
from locwell.lna.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "rfmos_wiring.spice"
CELL = "rf_nmos_w5_nf50"


def femtofarads(path, nets=wiring.NETS):
    return wiring.cell_wiring(path, CELL, nets) * 1e15


def edited(tmp_path, old, new):
    path = tmp_path / "netlist.spice"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# SUMS OF KNOWN CAPACITORS

def test_gate_drain_and_source_carry_every_capacitor_but_the_bulk_ones():
    assert femtofarads(CASE) == pytest.approx(31.0, rel=1e-9)


@pytest.mark.parametrize("nets,expected", [
    (["G"], 1 + 4), (["D"], 1 + 2 + 16), (["S"], 2 + 8), (["G", "D"], 1 + 2 + 4 + 16), (["D", "G"], 1 + 2 + 4 + 16),
    (["s"], 2 + 8),
])
def test_a_capacitor_between_two_named_nets_is_counted_once(nets, expected):
    assert femtofarads(CASE, nets) == pytest.approx(expected, rel=1e-9)


def test_capacitors_of_another_cell_are_left_out(tmp_path):
    path = edited(tmp_path, "Cw0 G D 64f", "Cw0 G D 640f")
    assert femtofarads(path) == pytest.approx(31.0, rel=1e-9)


# INPUTS THAT FAIL

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        femtofarads(tmp_path / "none.spice")


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read the capacitor"):
        femtofarads(edited(tmp_path, "Cw1 D__label0xt0 S__label1xt0 2f", "Cw1 D__label0xt0 S__label1xt0 2x"))


def test_cell_missing_from_the_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no subcircuit"):
        femtofarads(edited(tmp_path, f".subckt {CELL} ", ".subckt rf_nmos_w5_nf8 "))


def test_net_that_is_not_a_port_fails():
    with pytest.raises(NetlistError, match="no port X"):
        femtofarads(CASE, ["G", "X"])


def test_net_without_a_capacitor_fails(tmp_path):
    path = edited(tmp_path, "Cw1 D__label0xt0 S__label1xt0 2f\n", "")
    path.write_text(path.read_text().replace("Cw3 S B__label3xt0 8e-15\n", ""))
    with pytest.raises(NetlistError, match="no capacitor on net S"):
        femtofarads(path)


# THE COMMAND

def test_main_prints_the_sum_once(capsys):
    assert wiring.main([CELL, "--netlist", str(CASE)]) == 0
    assert capsys.readouterr().out == "wiring_ff = 31\n"


def test_main_reads_the_netlist_from_signoff(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    assert wiring.main([CELL, "G"]) == 0
    assert capsys.readouterr().out == "wiring_ff = 5\n"


def test_main_without_a_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wiring.main([CELL]) == 2


def test_main_fails_on_a_garbled_netlist(tmp_path, capsys):
    path = edited(tmp_path, "Cw2 B G__label2xt0 4.0e-15", "Cw2 B G__label2xt0")
    assert wiring.main([CELL, "--netlist", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_command_runs_on_the_standard_library_alone():
    result = subprocess.run([sys.executable, "-S", "-m", "locwell.wiring", CELL, "--netlist", str(CASE)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "wiring_ff = 31\n"
