import math
import subprocess
import sys
from pathlib import Path

import pytest

from locwell import rfmos_post
from locwell.lna.figures import FigureError

ROOT = Path(__file__).resolve().parent.parent
GRID = [100e6 * 10 ** (k / 40) for k in range(161)]     # the deck's sweep, 100 MHz to 1 THz

# A hybrid-pi near the extracted M1-scale transistor at 4 mA
GATE = 2.3
CGS = 200e-15
CGD = 125e-15
GM = 43.5e-3
GDS = 2.5e-3


def hybrid_pi(frequency, gate=GATE, cgs=CGS, cgd=CGD, gm=GM, gds=GDS):
    """y11, y12, y21 and y22 of the intrinsic hybrid-pi behind a series gate resistor."""
    omega = 2 * math.pi * frequency
    y11, y12, y21, y22 = 1j * omega * (cgs + cgd), -1j * omega * cgd, gm - 1j * omega * cgd, gds + 1j * omega * cgd
    divisor = 1 + gate * y11
    return y11 / divisor, y12 / divisor, y21 / divisor, y22 - gate * y12 * y21 / divisor


def textbook_fmax(gate=GATE, cgs=CGS, cgd=CGD, gm=GM, gds=GDS):
    ft = gm / (2 * math.pi * (cgs + cgd))
    return ft / (2 * math.sqrt(gate * (gds + 2 * math.pi * ft * cgd)))


def with_gain(frequency, gain):
    """A two-port of the hybrid-pi's y12, y21 and y22 whose Re(y11) is set so that U equals gain."""
    y11, y12, y21, y22 = hybrid_pi(frequency)
    real = (abs(y21 - y12) ** 2 / (4 * gain) + y12.real * y21.real) / y22.real
    return complex(real, y11.imag), y12, y21, y22


def write_table(folder, points=hybrid_pi, grid=GRID):
    """twoport.txt as the deck writes it, with wr_singlescale and wr_vecnames."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = [" frequency y11 y11 y21 y21 y12 y12 y22 y22\n"]
    for frequency in grid:
        y11, y12, y21, y22 = points(frequency)
        values = [frequency] + [part for y in (y11, y21, y12, y22) for part in (y.real, y.imag)]
        rows.append(" " + " ".join(f"{value:.12e}" for value in values) + "\n")
    (folder / rfmos_post.TABLE).write_text("".join(rows))
    return folder


def replace_line(folder, number, text):
    path = folder / rfmos_post.TABLE
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = text
    path.write_text("".join(lines))
    return folder


# FIGURES OF A KNOWN TWO-PORT

def test_fmax_of_a_hybrid_pi_is_the_textbook_figure(tmp_path):
    found = rfmos_post.figures(write_table(tmp_path))
    assert found["fmax_ghz"] == pytest.approx(textbook_fmax() / 1e9, rel=1e-6)
    assert found["fmax_ghz"] == pytest.approx(50.64, abs=0.01)


def test_input_resistance_of_a_hybrid_pi_is_its_gate_resistor(tmp_path):
    assert rfmos_post.figures(write_table(tmp_path))["rin_1g_ohm"] == pytest.approx(GATE, rel=1e-9)


@pytest.mark.parametrize("gate", [1.0, 4.0])
def test_fmax_falls_as_the_gate_resistance_rises(tmp_path, gate):
    found = rfmos_post.figures(write_table(tmp_path, lambda f: hybrid_pi(f, gate=gate)))
    assert found["fmax_ghz"] == pytest.approx(textbook_fmax(gate=gate) / 1e9, rel=1e-6)


def test_u_that_falls_to_one_on_a_point_gives_that_point(tmp_path):
    crossing = GRID[80]
    folder = write_table(tmp_path, lambda f: with_gain(f, (crossing / f) ** 2))
    assert rfmos_post.figures(folder)["fmax_ghz"] == pytest.approx(crossing / 1e9, rel=1e-9)


@pytest.mark.parametrize("first,second", [(0.9, 0.1), (0.1, 0.9)])
def test_the_first_fall_to_one_is_taken_not_the_deepest(tmp_path, first, second):
    # U stands at 4 but for a dip to first about 20 GHz and one to second about 200 GHz.
    def gain(frequency):
        for centre, depth in ((20e9, first), (200e9, second)):
            if abs(math.log10(frequency / centre)) < 0.1:
                return depth
        return 4.0
    found = rfmos_post.fmax(*rfmos_post.read(write_table(tmp_path, lambda f: with_gain(f, gain(f)))))
    assert 20e9 / 10 ** 0.1 < found < 20e9


# SWEEPS THAT FAIL

def test_u_that_never_falls_to_one_fails(tmp_path):
    folder = write_table(tmp_path, lambda f: with_gain(f, 1.0001 + 1e4 * (1e8 / f) ** 2))
    with pytest.raises(FigureError, match="still 1.0002 at 1000 GHz, the end of the sweep"):
        rfmos_post.figures(folder)


def test_u_below_one_at_the_start_fails(tmp_path):
    with pytest.raises(FigureError, match="U is 0.999 at 0.1 GHz, the start of the sweep"):
        rfmos_post.figures(write_table(tmp_path, lambda f: with_gain(f, 0.999 * (1e8 / f) ** 2)))


def test_u_without_a_positive_denominator_fails(tmp_path):
    def points(frequency):
        y11, y12, y21, y22 = hybrid_pi(frequency)
        if frequency > 10e9:
            y11 = complex(y12.real * y21.real / y22.real - 1e-6, y11.imag)
        return y11, y12, y21, y22
    with pytest.raises(FigureError, match=r"U is not defined at 10.5925 GHz"):
        rfmos_post.figures(write_table(tmp_path, points))


@pytest.mark.parametrize("shift,holds", [(1 + 5e-10, True), (1 + 2e-9, False)])
def test_sweep_must_hold_one_gigahertz(tmp_path, shift, holds):
    folder = write_table(tmp_path, grid=[f * shift for f in GRID])
    if holds:
        assert rfmos_post.figures(folder)["rin_1g_ohm"] == pytest.approx(GATE, rel=1e-6)
    else:
        with pytest.raises(FigureError, match="does not hold 1 GHz"):
            rfmos_post.figures(folder)


def test_zero_y11_at_one_gigahertz_fails(tmp_path):
    folder = write_table(tmp_path, lambda f: (0j,) + hybrid_pi(f)[1:] if f == GRID[40] else with_gain(f, 1e4))
    with pytest.raises(FigureError, match="y11 is zero"):
        rfmos_post.input_resistance(*rfmos_post.read(folder))


def test_missing_table_fails(tmp_path):
    with pytest.raises(FigureError, match="was not written"):
        rfmos_post.figures(tmp_path)


@pytest.mark.parametrize("line,message", [
    (" 1.0e9 0.1 0.2 0.3 0.4 0.5 0.6 0.7\n", "has 8 columns, not 9"),
    (" 1.0e9 0.1 0.2 0.3 0.4 0.5 0.6 0.7 x\n", "not a row of numbers"),
    (" 1.0e9 0.1 0.2 0.3 0.4 0.5 0.6 0.7 nan\n", "not finite"),
])
def test_garbled_line_fails(tmp_path, line, message):
    with pytest.raises(FigureError, match=message):
        rfmos_post.figures(replace_line(write_table(tmp_path), 41, line))


def test_other_header_fails(tmp_path):
    folder = replace_line(write_table(tmp_path), 0, " frequency y11 y11 y12 y12 y21 y21 y22 y22\n")
    with pytest.raises(FigureError, match="does not start with the header"):
        rfmos_post.figures(folder)


def test_empty_table_fails(tmp_path):
    with pytest.raises(FigureError, match="holds no rows"):
        rfmos_post.figures(write_table(tmp_path, grid=[]))


def test_frequencies_that_do_not_rise_fail(tmp_path):
    with pytest.raises(FigureError, match="do not rise"):
        rfmos_post.figures(write_table(tmp_path, grid=GRID[:50] + GRID[48:]))


# THE SCRIPT

def test_main_prints_each_figure_once(tmp_path, capsys):
    assert rfmos_post.main([str(write_table(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(rfmos_post.PRINTED)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(textbook_fmax() / 1e9, rel=1e-5)


def test_main_reads_the_folder_from_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_table(tmp_path)))
    assert rfmos_post.main([]) == 0
    assert "rin_1g_ohm = 2.3\n" in capsys.readouterr().out


def test_main_fails_on_a_sweep_that_never_crosses(tmp_path, capsys):
    assert rfmos_post.main([str(write_table(tmp_path, lambda f: with_gain(f, 2.0)))]) == 1
    assert capsys.readouterr().out == ""


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rfmos_post.main([]) == 2


def test_post_script_runs_on_the_standard_library_alone(tmp_path):
    folder = write_table(tmp_path)
    result = subprocess.run([sys.executable, "-S", "-m", "locwell.rfmos_post", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count(" = ") == len(rfmos_post.PRINTED)
