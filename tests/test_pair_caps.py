import math
import subprocess
import sys
from pathlib import Path

import pytest

from locwell import pair_caps, spice
from locwell.lna import netlist
from locwell.lna.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "fixtures" / "pair_nmos_w2_l0p5_abba.spice"
CELL = "pair_nmos_w2_l0p5_abba"
NETS = ("DA", "DB", "GA", "GB")
FREQUENCY = 1e6

# DA carries 1 + 2 + 0.5 fF, DB 2 + 0.5 fF with the coupling between them, GA 4 fF and GB 1 + 1 fF. The 8 fF joins
# S and VSS, and the other cell's 64 fF is not this one's.
CASE = f"""* a hand case of {CELL} as the extraction writes it
.subckt {CELL} DA DB GA GB S VSS
Rw0 DA DA__label0xt0 13
Rw1 DB DB__label2xt1 12.6
Rw2 GB GB__label1xt0 24.7
Ca1 DA__label0xt0 VSS 1f
Ca2 DA VSS 2e-15
Cb1 DB__label2xt1 S 2f
Cc DA__label0xt0 DB__label2xt1 0.5f
Cg1 GA VSS 4f
Cg2 GB__label1xt0 VSS
+ 1f
Cg3 GB S 1f
Cs S VSS 8f
.ends {CELL}
.subckt other DA DB GA GB S VSS
Cw0 DA VSS 64f
.ends other
"""


def case(tmp_path, text=CASE):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return path


def edited(tmp_path, old, new):
    assert old in CASE
    return case(tmp_path, CASE.replace(old, new))


def femtofarads(path):
    return {name: farads * 1e15 for name, farads in pair_caps.net_farads(path, CELL).items()}


def swapped(text, first, second):
    """The netlist with two nets' names exchanged, pieces and ports alike."""
    return text.replace(first, "@").replace(second, first).replace("@", second)


def ac_femtofarads(folder, net):
    """The capacitance seen at one port of the extracted cell in an ngspice AC run, with the other ports grounded and
    the devices left out, in fF."""
    lines, device = [], False
    for line in EXTRACTED.read_text().splitlines():
        if line.startswith("+") and device:
            continue
        device = line[:1].upper() == "X"
        if not device:
            lines.append(line)
    sources = [f"V{port} {port} 0 dc 0 ac {1 if port == net else 0}" for port in ("DA", "DB", "GA", "GB", "S", "VSS")]
    deck = "\n".join([
        f"AC capacitance at {net} of the extracted pair", *lines, *sources,
        f"Xcell DA DB GA GB S VSS {CELL}",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c_ff = 1e15 * imag(-i(v{net.lower()})) / (2 * pi * {FREQUENCY:g})",
        "print c_ff",
        ".endc",
        ".end",
    ]) + "\n"
    return spice.run(deck, folder / net, ["c_ff"])["c_ff"]


# SUMS OF KNOWN CAPACITORS

def test_every_piece_and_coupling_of_a_net_is_counted():
    found = femtofarads(EXTRACTED)
    assert found == pytest.approx({"DA": 3.48354, "DB": 3.48005, "GA": 4.37529, "GB": 4.29399}, abs=1e-5)


def test_hand_case_sums(tmp_path):
    assert femtofarads(case(tmp_path)) == pytest.approx({"DA": 3.5, "DB": 2.5, "GA": 4.0, "GB": 2.0}, rel=1e-9)


def test_ratios_are_da_over_db_and_ga_over_gb(tmp_path):
    found = pair_caps.ratios(pair_caps.net_farads(case(tmp_path), CELL))
    assert found == pytest.approx({"da_db_ratio": 1.4, "ga_gb_ratio": 2.0}, rel=1e-9)


@pytest.mark.parametrize("first,second,expected", [
    ("DA", "DB", {"da_db_ratio": 2.5 / 3.5, "ga_gb_ratio": 2.0}),
    ("GA", "GB", {"da_db_ratio": 1.4, "ga_gb_ratio": 0.5}),
])
def test_swapped_nets_invert_their_ratio(tmp_path, first, second, expected):
    path = case(tmp_path, swapped(CASE, first, second))
    assert pair_caps.ratios(pair_caps.net_farads(path, CELL)) == pytest.approx(expected, rel=1e-9)


# AGAINST AN AC RUN

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_caps_ac")
    return {net: ac_femtofarads(folder, net) for net in NETS}


def test_fixture_has_no_capacitor_within_one_net():
    # Such a capacitor counts in the sum but is shorted in the AC run, so the comparison below would not hold.
    found = netlist.capacitors(netlist.read(EXTRACTED, CELL))
    assert not [one for one in found if netlist.net(one[0]) == netlist.net(one[1])]


def test_capacitance_of_each_net_is_that_of_an_ac_run(measured):
    summed = femtofarads(EXTRACTED)
    for net in NETS:
        assert summed[net] == pytest.approx(measured[net], rel=1e-4), net


def test_ratios_are_those_of_the_ac_run(measured):
    found = pair_caps.ratios(pair_caps.net_farads(EXTRACTED, CELL))
    assert found["da_db_ratio"] == pytest.approx(measured["DA"] / measured["DB"], rel=1e-4)
    assert found["ga_gb_ratio"] == pytest.approx(measured["GA"] / measured["GB"], rel=1e-4)
    assert found["da_db_ratio"] != pytest.approx(measured["DB"] / measured["DA"], rel=1e-4)
    assert found["ga_gb_ratio"] != pytest.approx(measured["GB"] / measured["GA"], rel=1e-4)


# INPUTS THAT FAIL

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        pair_caps.net_farads(tmp_path / "none.spice", CELL)


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read the capacitor"):
        pair_caps.net_farads(edited(tmp_path, "Cg1 GA VSS 4f", "Cg1 GA VSS 4x"), CELL)


def test_capacitor_without_a_value_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read the capacitor"):
        pair_caps.net_farads(edited(tmp_path, "Cg1 GA VSS 4f", "Cg1 GA VSS"), CELL)


def test_nan_capacitor_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read the capacitor"):
        pair_caps.net_farads(edited(tmp_path, "Cg1 GA VSS 4f", "Cg1 GA VSS nan"), CELL)


def test_cell_missing_from_the_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no subcircuit"):
        pair_caps.net_farads(edited(tmp_path, f".subckt {CELL} ", ".subckt pair_nmos_w2_l0p5_abba_baab "), CELL)


def test_missing_port_fails(tmp_path):
    with pytest.raises(NetlistError, match="no port GB"):
        pair_caps.net_farads(edited(tmp_path, "DA DB GA GB S VSS\nRw0", "DA DB GA GX S VSS\nRw0"), CELL)


def test_net_without_a_capacitor_fails(tmp_path):
    path = case(tmp_path, CASE.replace("Cg1 GA VSS 4f\n", ""))
    with pytest.raises(NetlistError, match="no capacitor on net GA"):
        pair_caps.net_farads(path, CELL)


def test_net_whose_capacitors_are_zero_fails(tmp_path):
    path = case(tmp_path, CASE.replace("Cb1 DB__label2xt1 S 2f", "Cb1 DB__label2xt1 S 0")
                .replace("Cc DA__label0xt0 DB__label2xt1 0.5f", "Cc DA__label0xt0 DB__label2xt1 0"))
    with pytest.raises(NetlistError, match="net DB carries 0 F"):
        pair_caps.ratios(pair_caps.net_farads(path, CELL))


# THE COMMAND

def test_main_prints_both_ratios(tmp_path, capsys):
    assert pair_caps.main([CELL, "--netlist", str(case(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["da_db_ratio"]) == pytest.approx(1.4, rel=1e-6)
    assert float(printed["ga_gb_ratio"]) == pytest.approx(2.0, rel=1e-6)


def test_main_reads_the_netlist_from_signoff(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(EXTRACTED))
    assert pair_caps.main([CELL]) == 0
    assert "da_db_ratio = 1.001\n" in capsys.readouterr().out


def test_main_without_a_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert pair_caps.main([CELL]) == 2


def test_main_fails_on_a_garbled_netlist_and_prints_no_figure(tmp_path, capsys):
    path = edited(tmp_path, "Cg3 GB S 1f", "Cg3 GB S")
    assert pair_caps.main([CELL, "--netlist", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_command_runs_on_the_standard_library_alone(tmp_path):
    result = subprocess.run([sys.executable, "-S", "-m", "locwell.pair_caps", CELL, "--netlist", str(case(tmp_path))],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "da_db_ratio = 1.4\n" in result.stdout
    assert math.isclose(float(result.stdout.split("ga_gb_ratio = ")[1]), 2.0)
