import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from locwell import pair_post, spice
from locwell.build import schematic
from locwell.lna import benches
from locwell.lna.figures import FigureError
from locwell.primitives.diff_pair import DiffPair

ROOT = Path(__file__).resolve().parent.parent
NMOS = DiffPair("n", 2000, 500, ("ABBA",))
PMOS = DiffPair("p", 2000, 500, ("ABBAABBA",))
TWO_ROWS = DiffPair("n", 2000, 500, ("ABBA", "BAAB"))
BENCHES = {NMOS: "pair_abba", PMOS: "pair_abbaabba", TWO_ROWS: "pair_abba_baab"}

# The kit's sg13g2_moslv_mismatch.lib
KIT_NMOS = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
KIT_PMOS = {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}

DRAIN = 50e-6
GM = DRAIN / 0.085       # Id/gm of 85 mV, near the ABBA pair's at 50 uA


def write_run(folder, pair=NMOS, offset=2e-3, drain=DRAIN, gm=GM, rows=None):
    """A run folder as the deck and signoff leave it: pair.txt with one row, and the pair's schematic in cells.spice."""
    folder.mkdir(parents=True, exist_ok=True)
    header = " vdd                 offset              drain               gm                 \n"
    rows = rows if rows is not None else [f" 1.2e+00 {offset:.12e} {drain:.12e} {gm:.12e}\n"]
    (folder / pair_post.TABLE).write_text(header + "".join(rows))
    (folder / pair_post.CELLS).write_text(f"* The cells of bench {BENCHES[pair]}\n" + schematic(pair))
    return folder


def mismatch_library(folder, text):
    path = folder / "sg13g2_moslv_mismatch.lib"
    path.write_text(text)
    return path


def library_text(kit_n=KIT_NMOS, kit_p=KIT_PMOS):
    lines = ["* ngspice mismatch parameters"]
    for polarity, kit in (("n", kit_n), ("p", kit_p)):
        lines += [f".param sg13g2_lv_{polarity}mos_{name}_mm  = {value:g}" for name, value in kit.items()]
    return "\n".join(lines) + "\n"


# THE ESTIMATE BY HAND

def test_kit_parameters_are_read_from_the_kit():
    assert pair_post.kit_mismatch("n") == KIT_NMOS
    assert pair_post.kit_mismatch("p") == KIT_PMOS


def test_nmos_abba_estimate_by_hand(tmp_path):
    # 4 fingers of 2 x 0.5 um, 4 um2 a device:
    # 2 (0.0039^2 / 4 + 0.085^2 (0.005^2 / 4 + (4e-9 / 2e-6)^2 / 4 + (2e-9 / 0.5e-6)^2 / 4)) = (2.78703 mV)^2
    found = pair_post.figures(write_run(tmp_path))
    assert found["pelgrom_mv"] == pytest.approx(2.78703, abs=1e-4)
    assert found["offset_ratio"] == pytest.approx(2.0 / 2.78703, abs=1e-4)


def test_pmos_abbaabba_estimate_by_hand(tmp_path):
    # 8 fingers, 8 um2 a device, at an Id/gm of 107 mV:
    # 2 (0.0022^2 / 8 + 0.107^2 (0.0033^2 / 8 + (4e-9 / 2e-6)^2 / 8 + (2e-9 / 0.5e-6)^2 / 8)) = (1.13948 mV)^2
    found = pair_post.figures(write_run(tmp_path, PMOS, gm=DRAIN / 0.107))
    assert found["pelgrom_mv"] == pytest.approx(1.13948, abs=1e-4)


def test_without_current_factor_the_estimate_is_the_threshold_term_alone():
    assert pair_post.pelgrom(KIT_NMOS, 2e-6, 0.5e-6, 4, 0) == pytest.approx(math.sqrt(2) * 0.0039 / 2, rel=1e-12)


def test_twice_the_gate_area_divides_the_threshold_term_by_root_two():
    one = pair_post.pelgrom(KIT_NMOS, 2e-6, 0.5e-6, 8, 0)
    assert one == pytest.approx(pair_post.pelgrom(KIT_NMOS, 2e-6, 0.5e-6, 4, 0) / math.sqrt(2), rel=1e-12)


def test_two_row_pair_has_eight_fingers_a_device(tmp_path):
    found = pair_post.figures(write_run(tmp_path, TWO_ROWS, gm=DRAIN / 0.067))
    assert found["pelgrom_mv"] == pytest.approx(1e3 * pair_post.pelgrom(KIT_NMOS, 2e-6, 0.5e-6, 8, 0.067), rel=1e-9)


@pytest.mark.parametrize("pair", [NMOS, PMOS, TWO_ROWS])
def test_geometry_from_the_name_is_the_drawn_pair(pair):
    polarity, width, length, fingers = pair_post.geometry(pair.name)
    assert (polarity, fingers) == (pair.polarity, pair.fingers)
    assert width == pytest.approx(pair.width * 1e-9, rel=1e-12)
    assert length == pytest.approx(pair.length * 1e-9, rel=1e-12)


@pytest.mark.parametrize("offset", [-3e-3, 3e-3])
def test_offset_ratio_keeps_the_sign_of_the_offset(tmp_path, offset):
    found = pair_post.figures(write_run(tmp_path, offset=offset))
    assert found["offset_ratio"] == pytest.approx(offset * 1e3 / found["pelgrom_mv"], rel=1e-9)


def test_kit_values_come_from_the_library_given(tmp_path):
    path = mismatch_library(tmp_path, library_text(dict(KIT_NMOS, delvto=0.0078)))
    found = pair_post.figures(write_run(tmp_path / "run", offset=0), path)
    by_hand = 1e3 * pair_post.pelgrom(dict(KIT_NMOS, delvto=0.0078), 2e-6, 0.5e-6, 4, 0.085)
    assert found["pelgrom_mv"] == pytest.approx(by_hand, rel=1e-9)


# INPUTS THAT FAIL

def test_missing_table_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / pair_post.TABLE).unlink()
    with pytest.raises(FigureError, match="pair.txt was not written"):
        pair_post.figures(folder)


@pytest.mark.parametrize("row,message", [
    (" 1.2e+00 2e-3 5e-05\n", "has 3 columns"),
    (" 1.2e+00 2e-3 5e-05 garbled\n", "not a row of numbers"),
    (" 1.2e+00 nan 5e-05 5.88e-4\n", "not finite"),
    (" 1.2e+00 2e-3 5e-05 inf\n", "not finite"),
])
def test_garbled_row_fails(tmp_path, row, message):
    with pytest.raises(FigureError, match=message):
        pair_post.figures(write_run(tmp_path, rows=[row]))


def test_empty_table_fails(tmp_path):
    with pytest.raises(FigureError, match="holds no rows"):
        pair_post.figures(write_run(tmp_path, rows=[]))


def test_two_rows_fail(tmp_path):
    row = " 1.2e+00 2e-3 5e-05 5.88e-4\n"
    with pytest.raises(FigureError, match="2 rows, not one"):
        pair_post.figures(write_run(tmp_path, rows=[row, row]))


@pytest.mark.parametrize("drain,gm,message", [
    (0, GM, "drain current 0 A is not positive"),
    (-DRAIN, GM, "drain current -5e-05 A is not positive"),
    (DRAIN, 0, "gm 0 S is not positive"),
    (DRAIN, -GM, "is not positive"),
])
def test_current_or_gm_that_is_not_positive_fails(tmp_path, drain, gm, message):
    with pytest.raises(FigureError, match=message):
        pair_post.figures(write_run(tmp_path, drain=drain, gm=gm))


def test_missing_cells_fail(tmp_path):
    folder = write_run(tmp_path)
    (folder / pair_post.CELLS).unlink()
    with pytest.raises(FigureError, match="no netlist"):
        pair_post.figures(folder)


def test_cells_without_a_pair_fail(tmp_path):
    folder = write_run(tmp_path)
    (folder / pair_post.CELLS).write_text(".subckt mirror_nmos_w1_l1_nf4_x1 OUT REF S B\n.ends\n")
    with pytest.raises(FigureError, match="0 pair cells"):
        pair_post.figures(folder)


def test_cells_with_two_pairs_fail(tmp_path):
    folder = write_run(tmp_path)
    (folder / pair_post.CELLS).write_text(schematic(NMOS) + schematic(PMOS))
    with pytest.raises(FigureError, match="2 pair cells"):
        pair_post.figures(folder)


def test_unequal_units_fail():
    with pytest.raises(FigureError, match="unequal A and B units"):
        pair_post.geometry("pair_nmos_w2_l0p5_abb")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FigureError, match="PDK_ROOT is not set"):
        pair_post.figures(write_run(tmp_path))


def test_missing_mismatch_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(FigureError, match="no mismatch library"):
        pair_post.figures(write_run(tmp_path / "run"))


@pytest.mark.parametrize("old,new,message", [
    (".param sg13g2_lv_nmos_dl_mm  = 2e-09\n", "", "sg13g2_lv_nmos_dl_mm 0 times"),
    ("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 3.9m", "as '3.9m'"),
    ("sg13g2_lv_nmos_factuo_mm  = 0.005", "sg13g2_lv_nmos_factuo_mm  = nan", "as nan"),
    ("sg13g2_lv_nmos_dw_mm  = 4e-09", "sg13g2_lv_nmos_dw_mm  = 0", "as 0"),
    (".param sg13g2_lv_nmos_dw_mm  = 4e-09\n", ".param sg13g2_lv_nmos_dw_mm  = 4e-09\n" * 2, "2 times"),
])
def test_missing_or_garbled_kit_parameter_fails(tmp_path, old, new, message):
    text = library_text()
    assert old in text
    path = mismatch_library(tmp_path, text.replace(old, new))
    with pytest.raises(FigureError, match=message):
        pair_post.figures(write_run(tmp_path / "run"), path)


# THE COMMAND

def test_main_prints_both_figures(tmp_path, capsys):
    assert pair_post.main([str(write_run(tmp_path))]) == 0
    assert capsys.readouterr().out == "pelgrom_mv = 2.78703\noffset_ratio = 0.717609\n"


def test_main_fails_without_a_table_and_prints_no_figure(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / pair_post.TABLE).unlink()
    assert pair_post.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pair_post.main([]) == 2


def test_post_script_runs_on_the_standard_library_alone(tmp_path):
    result = subprocess.run([sys.executable, "-S", "-m", "locwell.pair_post"], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(write_run(tmp_path))))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "pelgrom_mv = 2.78703\noffset_ratio = 0.717609\n"


# THE DECKS

def run_deck(folder, pair, cells=None, extra=""):
    """The pair's bench on its schematic at tt without mismatch, with extra lines after the balanced operating
    point, and the post script's figures of the run."""
    text = benches.deck(BENCHES[pair], cells or schematic(pair), models=spice.model_lines())
    assert "set balanced = $curplot" in text
    text = text.replace("set balanced = $curplot", extra + "set balanced = $curplot")
    names = ["offset_mv", "id_gm_mv"] + (["model_gm"] if extra else [])
    printed = spice.run(text, folder, names)
    (folder / pair_post.CELLS).write_text(schematic(pair))
    return printed, pair_post.figures(folder)


@pytest.mark.parametrize("pair", [NMOS, PMOS, TWO_ROWS])
def test_deck_id_gm_is_that_of_the_model(tmp_path, pair):
    extra = f"let model_gm = @n.xdut.xa.nsg13_lv_{pair.polarity}mos[gm]\nprint model_gm\n"
    printed, found = run_deck(tmp_path, pair, extra=extra)
    assert printed["id_gm_mv"] == pytest.approx(1e3 * DRAIN / printed["model_gm"], rel=1e-3)
    assert abs(printed["offset_mv"]) < 1e-6
    assert found["pelgrom_mv"] > 0


@pytest.mark.parametrize("pair", [NMOS, PMOS])
@pytest.mark.parametrize("planted", [2e-3, -2e-3])
def test_deck_finds_an_offset_planted_in_series_with_gate_a(tmp_path, pair, planted):
    cells = schematic(pair).replace("XA DA GA S", "Vplanted GAI GA {:g}\nXA DA GAI S".format(planted))
    assert "Vplanted" in cells
    printed, found = run_deck(tmp_path, pair, cells)
    assert printed["offset_mv"] == pytest.approx(planted * 1e3, rel=1e-3)
    assert found["offset_ratio"] == pytest.approx(printed["offset_mv"] / found["pelgrom_mv"], rel=1e-6)
