import subprocess
import sys
from pathlib import Path

import pytest

from locwell.lna import twotone_post
from locwell.lna.figures import FigureError
from tests.records import across_load, grid, open_circuit, sines, write_record

ROOT = Path(__file__).resolve().parent.parent
F1, F2 = twotone_post.TONES
LOW, HIGH = 2 * F1 - F2, 2 * F2 - F1


def write_level(path, pin_dbm, gain_db=12.0, im3_dbc=(-50.0, -50.0), length=100e-9, step=10e-12, tones=(F1, F2),
                output_extra=(), pin_offset=0.0):
    """One record of two tones of pin_dbm each (the second pin_offset higher) through a gain of gain_db, with third-
    order products im3_dbc below the tone beside each."""
    times = grid(20e-9, length, step)
    source = sines(times, [(tones[0], open_circuit(pin_dbm), 0.0), (tones[1], open_circuit(pin_dbm + pin_offset), 0.0)])
    fundamental = across_load(pin_dbm + gain_db)
    components = [(F1, fundamental, 0.3), (F2, fundamental * 10 ** (pin_offset / 20), 0.5),
                  (LOW, fundamental * 10 ** (im3_dbc[0] / 20), 1.1), (HIGH, fundamental * 10 ** (im3_dbc[1] / 20), 2.0)]
    return write_record(path, times, source, sines(times, components + list(output_extra)))


def write_run(folder, slope=3.0, rise=5.0, im3_dbc=(-50.0, -50.0), **level):
    """The two records of a run whose third-order products rise slope dB a dB between levels rise dB apart."""
    folder.mkdir(parents=True, exist_ok=True)
    write_level(folder / "twotone_a.txt", -30.0, im3_dbc=im3_dbc, **level)
    upper = tuple(dbc + (slope - 1) * rise for dbc in im3_dbc)
    write_level(folder / "twotone_b.txt", -30.0 + rise, im3_dbc=upper, **level)
    return folder


# FIGURES OF KNOWN RECORDS

def test_intercept_of_products_50_db_down_lies_25_db_above_the_tones(tmp_path):
    found = twotone_post.figures(write_run(tmp_path))
    assert found["pin_dbm"] == pytest.approx(-30.0, abs=1e-6)
    assert found["gain_db"] == pytest.approx(12.0, abs=1e-6)
    assert found["im3_dbc"] == pytest.approx(-50.0, abs=1e-6)
    assert found["iip3_dbm"] == pytest.approx(-5.0, abs=1e-6)
    assert found["iip3_second_dbm"] == pytest.approx(-5.0, abs=1e-6)
    assert found["im3_slope_low"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("im3_dbc", [(-46.0, -50.0), (-50.0, -46.0)])
def test_intercept_is_the_lower_of_the_two_sides(tmp_path, im3_dbc):
    found = twotone_post.figures(write_run(tmp_path, im3_dbc=im3_dbc))
    assert found["iip3_dbm"] == pytest.approx(-30.0 + 46.0 / 2, abs=1e-6)
    assert max(found["iip3_low_dbm"], found["iip3_high_dbm"]) == pytest.approx(-30.0 + 50.0 / 2, abs=1e-6)
    assert found["im3_dbc"] == pytest.approx(-46.0, abs=1e-6)


def test_main_prints_each_figure_once(tmp_path, capsys):
    assert twotone_post.main([str(write_run(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(twotone_post.PRINTED)


def test_post_script_runs_on_the_standard_library_alone(tmp_path):
    folder = write_run(tmp_path)
    result = subprocess.run([sys.executable, "-S", "-m", "locwell.lna.twotone_post", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count(" = ") == len(twotone_post.PRINTED)


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert twotone_post.main([]) == 2


# LIMITS OF THE WEAKLY NON-LINEAR RANGE

@pytest.mark.parametrize("slope", [2.71, 3.29])
def test_slope_just_inside_the_limits_passes(tmp_path, slope):
    found = twotone_post.figures(write_run(tmp_path, slope=slope))
    assert found["im3_slope_high"] == pytest.approx(slope, abs=1e-6)


@pytest.mark.parametrize("slope", [2.69, 3.31])
def test_slope_just_past_the_limits_fails(tmp_path, slope):
    with pytest.raises(FigureError, match="not weakly non-linear"):
        twotone_post.figures(write_run(tmp_path, slope=slope))


@pytest.mark.parametrize("rise,passes", [(3.9, False), (4.1, True), (5.9, True), (6.1, False)])
def test_levels_must_lie_about_5_db_apart(tmp_path, rise, passes):
    if passes:
        assert twotone_post.figures(write_run(tmp_path, rise=rise))["pin_dbm"] == pytest.approx(-30.0, abs=1e-6)
    else:
        with pytest.raises(FigureError, match="apart"):
            twotone_post.figures(write_run(tmp_path, rise=rise))


@pytest.mark.parametrize("offset,passes", [(0.09, True), (0.11, False), (-0.11, False)])
def test_tones_of_unequal_power_fail(tmp_path, offset, passes):
    folder = write_run(tmp_path, pin_offset=offset)
    if passes:
        twotone_post.figures(folder)
    else:
        with pytest.raises(FigureError, match="tones of twotone_a.txt differ"):
            twotone_post.figures(folder)


# RECORDS THAT ARE NOT COHERENT

def test_tone_off_the_grid_is_refused(tmp_path):
    with pytest.raises(FigureError, match="not two tones on the record's grid"):
        twotone_post.figures(write_run(tmp_path, tones=(F1, F2 + 0.1e6)))


def test_record_of_part_of_a_period_is_refused(tmp_path):
    with pytest.raises(FigureError, match="not a whole number of periods"):
        twotone_post.figures(write_run(tmp_path, length=99.5e-9))


def test_output_that_has_not_settled_is_refused(tmp_path):
    """A tone 30 dB down at 1.505 GHz in the output alone stands for a record whose output still moves: it lies
    between bins and leaks into the skirt."""
    drift = [(1.505e9, across_load(-30.0 + 12.0 - 30.0), 0.0)]
    with pytest.raises(FigureError, match="not coherent or not settled"):
        twotone_post.figures(write_run(tmp_path, output_extra=drift))


# GARBLED OR MISSING RECORDS

def test_missing_record_fails(tmp_path):
    (write_run(tmp_path) / "twotone_b.txt").unlink()
    with pytest.raises(FigureError, match="twotone_b.txt was not written"):
        twotone_post.figures(tmp_path)


@pytest.mark.parametrize("change,message", [
    (lambda lines: lines[:100] + [" 1.0 2.0\n"] + lines[101:], "columns"),
    (lambda lines: lines[:100] + [lines[100].replace("e", "q", 1)] + lines[101:], "not a row of numbers"),
    (lambda lines: lines[:100] + [" 2.099e-08 nan 0.0\n"] + lines[101:], "not finite"),
    (lambda lines: [lines[0].replace("v(port2)", "v(out)")] + lines[1:], "header"),
    (lambda lines: lines[:100] + lines[101:], "not evenly spaced"),
    (lambda lines: lines[:2], "fewer than three"),
])
def test_garbled_record_fails(tmp_path, change, message):
    path = write_run(tmp_path) / "twotone_a.txt"
    path.write_text("".join(change(path.read_text().splitlines(keepends=True))))
    with pytest.raises(FigureError, match=message):
        twotone_post.figures(tmp_path)


def test_garbled_record_fails_the_post_script(tmp_path, capsys):
    path = write_run(tmp_path) / "twotone_b.txt"
    path.write_text(path.read_text().replace("e-08", "e-0q", 1))
    assert twotone_post.main([str(tmp_path)]) == 1
    assert "twotone_b.txt" in capsys.readouterr().err


def test_record_without_output_fails(tmp_path):
    path = write_run(tmp_path) / "twotone_a.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(lines[0] + "".join(f" {line.split()[0]} {line.split()[1]} 0.0\n" for line in lines[1:]))
    with pytest.raises(FigureError, match="no value in dB"):
        twotone_post.figures(tmp_path)
