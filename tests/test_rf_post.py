import math
import subprocess
import sys
from pathlib import Path

import pytest

from locwell.lna import figures, rf_post
from locwell.lna.figures import FigureError

ROOT = Path(__file__).resolve().parent.parent
GRID_A = [10e6 * 10 ** (k / 40) for k in range(121)]
GRID_B = [0.2e9 * 10 ** (k / 40) for k in range(81)]
NOISE_GRID = [0.2e9 * 10 ** (k / 40) for k in range(41)]


def bump(frequency, centre, height):
    """height at centre, falling off over a quarter decade either side."""
    return height * math.exp(-((math.log10(frequency / centre)) / 0.25) ** 2)


def gain(frequency):
    """A one-pole S21 of 4 (12 dB) with its pole at 2.5 GHz."""
    return 4 / (1 + 1j * frequency / 2.5e9)


def write_run(folder, s11=lambda f: 0.2, s22=lambda f: 0.25, s12=lambda f: 0.02, inoise=lambda f: 1e-9,
              idd_ma=10.0, vdd=1.2, grids=(GRID_A, GRID_B), noise_grid=NOISE_GRID):
    """The files that benches/rf.sp writes, for a two-port of the given S-parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.txt").write_text(" vdd idd_ma vdd_v\n" f" {vdd:.12e} {idd_ma:.12e} {vdd:.12e}\n")
    header = " frequency v(port1) v(port1) v(port2) v(port2)\n"
    for name, grid in zip(rf_post.SWEEPS, grids):
        forward, reverse = [header], [header]
        for f in grid:
            port1, port2 = complex(s11(f)) + 1, gain(f)
            forward.append(f" {f:.12e} {port1.real:.12e} {port1.imag:.12e} {port2.real:.12e} {port2.imag:.12e}\n")
            port1, port2 = complex(s12(f)), complex(s22(f)) + 1
            reverse.append(f" {f:.12e} {port1.real:.12e} {port1.imag:.12e} {port2.real:.12e} {port2.imag:.12e}\n")
        (folder / f"forward_{name}.txt").write_text("".join(forward))
        (folder / f"reverse_{name}.txt").write_text("".join(reverse))
    rows = [" frequency inoise_spectrum\n"] + [f" {f:.12e} {inoise(f):.12e}\n" for f in noise_grid]
    (folder / "noise.txt").write_text("".join(rows))
    return folder


# FIGURES OF A KNOWN TWO-PORT

def test_figures_of_a_one_pole_two_port(tmp_path):
    found = rf_post.figures(write_run(tmp_path))
    assert found["idd_ma"] == 10.0
    assert found["s21_1g_db"] == pytest.approx(20 * math.log10(4 / abs(1 + 0.4j)))
    assert found["s11_1g_db"] == pytest.approx(20 * math.log10(0.2))
    assert found["s22_max_db"] == pytest.approx(20 * math.log10(0.25))
    assert found["s12_max_db"] == pytest.approx(20 * math.log10(0.02))
    assert found["f3db_ghz"] == pytest.approx(2.5 * math.sqrt(10 ** 0.3 - 1), rel=0.002)
    assert found["nf_max_db"] == pytest.approx(figures.noise_figure(1e-9))
    assert found["fom"] == pytest.approx(found["s21_1g_db"] * found["f3db_ghz"] / (found["nf_max_db"] * 12.0))


def test_main_prints_each_figure_once(tmp_path, capsys):
    assert rf_post.main([str(write_run(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(rf_post.PRINTED)
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_main_reads_the_folder_from_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path)))
    assert rf_post.main([]) == 0
    assert "mu_min = " in capsys.readouterr().out


def test_post_script_runs_on_the_standard_library_alone(tmp_path):
    folder = write_run(tmp_path)
    result = subprocess.run([sys.executable, "-S", "-m", "locwell.lna.rf_post", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count(" = ") == len(rf_post.PRINTED)


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rf_post.main([]) == 2


# WORST OF THE BAND, IN EITHER ORDER

@pytest.mark.parametrize("low,high", [(0.5, 0.3), (0.3, 0.5)])
def test_largest_s11_is_found_low_or_high_in_the_band(tmp_path, low, high):
    found = rf_post.figures(write_run(tmp_path, s11=lambda f: 0.1 + bump(f, 0.15e9, low) + bump(f, 1.5e9, high)))
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.1 + max(low, high)), abs=0.01)


def test_s11_peak_outside_the_band_is_not_counted(tmp_path):
    found = rf_post.figures(write_run(tmp_path, s11=lambda f: 0.1 + bump(f, 8e9, 0.8)))
    assert found["s11_max_db"] < 20 * math.log10(0.11)


@pytest.mark.parametrize("low,high", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_largest_noise_figure_is_found_at_either_end(tmp_path, low, high):
    found = rf_post.figures(write_run(tmp_path, inoise=lambda f: low if f < 1e9 else high))
    assert found["nf_max_db"] == pytest.approx(figures.noise_figure(3e-9))


@pytest.mark.parametrize("low,high,where", [(0.3, 0.3, 30e6), (0.1, 1.2, 12e9)])
def test_least_mu_is_found_low_or_high_in_the_sweep(tmp_path, low, high, where):
    def s12(frequency):
        return 0.01 + bump(frequency, 30e6, low) + bump(frequency, 12e9, high)

    found = rf_post.figures(write_run(tmp_path, s12=s12))
    mu = {f: figures.stability_mu(complex(0.2), complex(s12(f)), gain(f), complex(0.25)) for f in GRID_A + GRID_B}
    least = min(mu, key=mu.get)
    assert abs(math.log10(least / where)) < 0.25
    assert found["mu_min"] == pytest.approx(mu[least], rel=1e-9)
    assert found["mu_min"] < 1


# GARBLED OR MISSING RUNS

def test_missing_file_fails(tmp_path):
    (write_run(tmp_path) / "reverse_b.txt").unlink()
    with pytest.raises(FigureError, match="reverse_b.txt was not written"):
        rf_post.figures(tmp_path)


@pytest.mark.parametrize("name,change,message", [
    ("noise.txt", lambda text: text.replace("inoise_spectrum", "onoise_spectrum"), "header"),
    ("forward_a.txt", lambda text: text + " 2.0e10 1.0\n", "columns"),
    ("forward_b.txt", lambda text: text.replace("e+00", "x+00", 1), "not a row of numbers"),
    ("noise.txt", lambda text: text.replace("1.000000000000e-09", "nan", 1), "not finite"),
    ("op.txt", lambda text: text.splitlines()[0] + "\n", "no rows"),
    ("op.txt", lambda text: text + text.splitlines()[1] + "\n", "more than one"),
    ("forward_a.txt", lambda text: "", "header"),
])
def test_garbled_file_fails(tmp_path, name, change, message):
    path = write_run(tmp_path) / name
    path.write_text(change(path.read_text()))
    with pytest.raises(FigureError, match=message):
        rf_post.figures(tmp_path)


def test_garbled_file_fails_the_post_script(tmp_path, capsys):
    path = write_run(tmp_path) / "noise.txt"
    path.write_text(path.read_text().replace("e-09", "e-0q", 1))
    assert rf_post.main([str(tmp_path)]) == 1
    assert "noise.txt" in capsys.readouterr().err


def test_sweep_without_0_2_ghz_fails(tmp_path):
    grid_b = [0.21e9 * 10 ** (k / 40) for k in range(81)]
    with pytest.raises(FigureError, match="does not hold 0.2 GHz, 2 GHz"):
        rf_post.figures(write_run(tmp_path, grids=(GRID_A, grid_b)))


def test_sweep_of_19_points_a_decade_fails(tmp_path):
    sparse = [10e6 * 10 ** (k / 19) for k in range(58)] + [0.2e9, 2e9]
    with pytest.raises(FigureError, match="fewer than 20 points a decade"):
        rf_post.figures(write_run(tmp_path, grids=(sorted(sparse), GRID_B)))


def test_sweep_that_stops_short_of_20_ghz_fails(tmp_path):
    with pytest.raises(FigureError, match="not over"):
        rf_post.figures(write_run(tmp_path, grids=(GRID_A, GRID_B[:-1])))


def test_noise_sweep_that_misses_2_ghz_fails(tmp_path):
    with pytest.raises(FigureError, match="does not hold 2 GHz"):
        rf_post.figures(write_run(tmp_path, noise_grid=NOISE_GRID[:-1]))


def test_forward_and_reverse_on_different_grids_fail(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "reverse_a.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(FigureError, match="differ in frequency"):
        rf_post.figures(tmp_path)
