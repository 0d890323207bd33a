import pytest

from locwell import spice
from locwell.spice import SpiceError


# READING PRINTED VALUES

def test_printed_values_are_read():
    text = "Circuit: probe\nohms = 4.051864e+02\nNote: done\ncff = 1.0e2\n"
    assert spice.read_printed(text, ["ohms", "cff"]) == {"ohms": 405.1864, "cff": 100.0}


@pytest.mark.parametrize("text,message", [
    ("ohms = 4.05e+02\n", "no value for cff"),
    ("ohms = 4.05e+02\ncff = garbled\n", "not a number"),
    ("ohms = nan\ncff = 1\n", "not finite"),
    ("ohms = 1\nohms = 2\ncff = 1\n", "printed twice"),
    ("", "no value for ohms, cff"),
])
def test_missing_or_garbled_value_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_printed(text, ["ohms", "cff"])


# RUNNING NGSPICE

DECK = "probe\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet amps = -i(v1)\nprint amps\n.endc\n.end\n"


def test_divider_by_ngspice(tmp_path):
    assert spice.run(DECK, tmp_path, ["amps"])["amps"] == pytest.approx(1e-3)
    assert (tmp_path / "ngspice.out").is_file()


def test_deck_that_fails_fails(tmp_path):
    with pytest.raises(SpiceError):
        spice.run("broken\nR1 a 0\n.control\nop\nprint amps\n.endc\n.end\n", tmp_path, ["amps"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(DECK, tmp_path, ["amps"])


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(SpiceError, match="nokit"):
        spice.run(DECK, tmp_path, ["amps"], kit="nokit")
    with pytest.raises(SpiceError, match="nokit"):
        spice.model_lines(kit="nokit")


def test_run_holds_ngspice_to_one_thread(tmp_path):
    deck = "threads\nR1 a 0 1\nV1 a 0 1\n.control\nop\necho threads = $num_threads\n.endc\n.end\n"
    assert spice.run(deck, tmp_path, ["threads"]) == {"threads": 1}
