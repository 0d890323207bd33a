import math
import tomllib

import numpy
import pytest

from locwell import spice
from locwell.lna import benches, lead_post
from locwell.lna.figures import FigureError
from locwell.magic import ROOT
from tests.test_rf_post import gain, write_run

FINE_GRIDS = {"c": [0.1e9 + k * 10e6 for k in range(391)], "d": [0.3e9 + k * 1e6 for k in range(701)]}
HEADER = " frequency v(port1) v(port1) v(port2) v(port2)\n"


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def sweep_rows(grid, port1, port2):
    rows = [HEADER]
    for f in grid:
        a, b = complex(port1(f)), complex(port2(f))
        rows.append(f" {f:.12e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}\n")
    return "".join(rows)


def write_lead_run(folder, s21_scale=lambda f: 1.0, s11=lambda f: 0.2, inoise=lambda f: 1e-9,
                   fine_inoise=None, grids=FINE_GRIDS, shorted_grids=FINE_GRIDS):
    """The files of benches/supply_lead.sp for the one-pole two-port of the rf post's tests, whose S21 with the
    leads is s21_scale times the S21 with them shorted."""
    write_run(folder, s11=s11, inoise=inoise)
    for name in lead_post.FINE:
        (folder / f"forward_{name}.txt").write_text(
            sweep_rows(grids[name], lambda f: s11(f) + 1, lambda f: gain(f) * s21_scale(f)))
        (folder / f"shorted_{name}.txt").write_text(
            sweep_rows(shorted_grids[name], lambda f: s11(f) + 1, gain))
    (folder / "reverse_d.txt").write_text(sweep_rows(grids["d"], lambda f: 0.02, lambda f: 1.25))
    fine_inoise = fine_inoise or inoise
    rows = [" frequency inoise_spectrum\n"] + [f" {f:.12e} {fine_inoise(f):.12e}\n" for f in grids["d"]]
    (folder / "noise_d.txt").write_text("".join(rows))
    return folder


def spike(at_hz, decibels):
    """An S21 scale that departs by decibels at one frequency alone."""
    return lambda f: 10 ** (decibels / 20) if abs(f - at_hz) < 1 else 1.0


# DEPARTURE FROM THE SHORTED LEADS AT THE ROW'S LIMIT

@pytest.mark.parametrize("decibels", [0.51, -0.51])
def test_departure_just_past_the_limit_fails_as_a_peak_or_a_dip(tmp_path, decibels):
    found = lead_post.figures(write_lead_run(tmp_path, spike(0.49e9, decibels)))
    assert found["s21_departure_db"] == pytest.approx(0.51, abs=1e-9)
    assert found["departure_ghz"] == pytest.approx(0.49)
    assert found["s21_departure_db"] > row_limit("lead_flatness")["max"]


@pytest.mark.parametrize("decibels", [0.49, -0.49])
def test_departure_just_inside_the_limit_passes_as_a_peak_or_a_dip(tmp_path, decibels):
    found = lead_post.figures(write_lead_run(tmp_path, spike(0.49e9, decibels)))
    assert found["s21_departure_db"] == pytest.approx(0.49, abs=1e-9)
    assert found["s21_departure_db"] <= row_limit("lead_flatness")["max"]


@pytest.mark.parametrize("first, second", [(0.3, 0.45), (0.45, 0.3)])
def test_two_unequal_departures_report_the_larger_in_either_order(tmp_path, first, second):
    scale = lambda f: 10 ** ((first if abs(f - 0.4e9) < 1 else second if abs(f - 2.5e9) < 1 else 0) / 20)
    found = lead_post.figures(write_lead_run(tmp_path, scale))
    assert found["s21_departure_db"] == pytest.approx(max(first, second), abs=1e-9)
    assert found["departure_ghz"] == pytest.approx(0.4 if first > second else 2.5)


def test_departure_between_the_fine_points_of_sweep_d_is_not_seen_by_the_coarse_sweeps(tmp_path):
    found = lead_post.figures(write_lead_run(tmp_path, spike(0.4871e9, 0.7)))
    assert found["s21_departure_db"] == pytest.approx(0.0, abs=1e-12)
    found = lead_post.figures(write_lead_run(tmp_path, spike(0.487e9, 0.7)))
    assert found["s21_departure_db"] == pytest.approx(0.7, abs=1e-9)


# BAND FIGURES OVER THE FINE SWEEPS

def test_s11_peak_on_the_fine_grid_raises_the_largest_s11(tmp_path):
    peak = lambda f: 0.5 if abs(f - 0.487e9) < 1 else 0.2
    found = lead_post.figures(write_lead_run(tmp_path, s11=peak))
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.5))


def test_nf_peak_on_the_fine_grid_raises_the_largest_nf(tmp_path):
    fine = lambda f: 3e-9 if abs(f - 0.487e9) < 1 else 1e-9
    found = lead_post.figures(write_lead_run(tmp_path, fine_inoise=fine))
    assert found["nf_max_db"] == pytest.approx(10 * math.log10(1 + 9e-18 / (4 * 1.380649e-23 * 290 * 50)))


def test_dip_below_three_decibels_on_the_fine_grid_sets_the_bandwidth(tmp_path):
    found = lead_post.figures(write_lead_run(tmp_path, lambda f: 0.5 if 0.6e9 <= f <= 0.62e9 else 1.0))
    assert 0.59 < found["f3db_ghz"] < 0.6


def test_figures_without_a_departure_are_those_of_the_rf_post(tmp_path):
    from locwell.lna import rf_post
    folder = write_lead_run(tmp_path)
    found, plain = lead_post.figures(folder), rf_post.figures(folder)
    for name in ("s21_1g_db", "s11_max_db", "nf_max_db", "idd_ma"):
        assert found[name] == pytest.approx(plain[name], abs=1e-9)
    assert found["f3db_ghz"] == pytest.approx(plain["f3db_ghz"], rel=2e-3)


# RECORDS THAT MUST FAIL

@pytest.mark.parametrize("name", ["forward_c.txt", "shorted_d.txt", "reverse_d.txt", "noise_d.txt"])
def test_missing_fine_record_fails(tmp_path, name):
    folder = write_lead_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(FigureError, match="was not written"):
        lead_post.figures(folder)


def test_garbled_fine_record_fails(tmp_path):
    folder = write_lead_run(tmp_path)
    path = folder / "shorted_c.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="not a row of numbers"):
        lead_post.figures(folder)


def test_nan_in_a_fine_record_fails(tmp_path):
    folder = write_lead_run(tmp_path)
    path = folder / "forward_d.txt"
    lines = path.read_text().splitlines()
    words = lines[100].split()
    words[3] = "nan"
    lines[100] = " " + " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="not finite"):
        lead_post.figures(folder)


def test_sweep_d_in_steps_of_two_megahertz_fails(tmp_path):
    grids = dict(FINE_GRIDS, d=[0.3e9 + k * 2e6 for k in range(351)])
    with pytest.raises(FigureError, match="steps by more than"):
        lead_post.figures(write_lead_run(tmp_path, grids=grids, shorted_grids=grids))


def test_sweep_c_that_stops_short_of_four_gigahertz_fails(tmp_path):
    grids = dict(FINE_GRIDS, c=FINE_GRIDS["c"][:-1])
    with pytest.raises(FigureError, match="not from"):
        lead_post.figures(write_lead_run(tmp_path, grids=grids, shorted_grids=grids))


def test_shorted_sweep_on_another_grid_fails(tmp_path):
    shorted = dict(FINE_GRIDS, d=[0.3e9 + k * 0.875e6 for k in range(801)])
    with pytest.raises(FigureError, match="differs in frequency"):
        lead_post.figures(write_lead_run(tmp_path, shorted_grids=shorted))


def test_post_script_exits_one_on_a_missing_record(tmp_path, capsys):
    folder = write_lead_run(tmp_path)
    (folder / "shorted_c.txt").unlink()
    assert lead_post.main([str(folder)]) == 1
    assert "shorted_c.txt was not written" in capsys.readouterr().err


# SECOND METHOD: A STAND-IN WITH A CLOSED FORM
# The stand-in LNA matches its input with 50 ohm to VSS and drives OUT with gm from a resistor to VDD, beside an
# undamped 20 pF across its supply and a weak feedback resistor for S12, so that its S21 on the probed tile follows
# from three node equations.

STAND_IN = """.subckt lna in out vdd vss
Rin in vss 50
Rfb in out 100k
Gm out vss in vss 0.08
Rload vdd out 100
Cout out vss 1p
Rbias vdd vss 1k
Cdec vdd vss 20p
.ends lna
"""


def closed_form_s21(frequency, lead_ohm, lead_henry):
    """S21 from the nodal equations of IN, OUT and VDD, with the source as a Norton current behind its 1 nF block."""
    w = 2 * math.pi * frequency
    block = 1 / (1j * w * 1e-9)
    source = 1 / (50 + block)
    load = 1 / (block + 50)
    feedback, gm, g_load = 1 / 100e3, 0.08, 1 / 100
    supply = 1 / (2 * (lead_ohm + 1j * w * lead_henry)) + 1 / 1000 + 1j * w * 20e-12
    matrix = numpy.array([
        [source + 1 / 50 + feedback, -feedback, 0],
        [gm - feedback, feedback + g_load + load + 1j * w * 1e-12, -g_load],
        [0, -g_load, g_load + supply],
    ])
    v_in, v_out, v_dd = numpy.linalg.solve(matrix, numpy.array([2 * source, 0, 0]))
    return v_out * load * 50


def test_departure_of_the_stand_in_against_its_closed_form(tmp_path):
    deck = benches.deck("supply_lead", STAND_IN)
    spice.run(deck, tmp_path, [])
    found = lead_post.figures(tmp_path)
    expected = max((abs(20 * math.log10(abs(closed_form_s21(f, 0.2, 1e-9)))
                        - 20 * math.log10(abs(closed_form_s21(f, 1e-6, 1e-18)))), f)
                   for grid in FINE_GRIDS.values() for f in grid)
    assert found["s21_departure_db"] == pytest.approx(expected[0], abs=2e-3)
    assert found["departure_ghz"] == pytest.approx(expected[1] / 1e9, abs=1e-3)
    assert 20 * math.log10(abs(closed_form_s21(1e9, 0.2, 1e-9))) == pytest.approx(found["s21_1g_db"], abs=2e-3)
