import math
import subprocess
import sys
import tomllib

import pytest

from locwell import spice
from locwell.lna import benches, startup_post
from locwell.lna.figures import FigureError
from locwell.lna.values import meets
from locwell.magic import ROOT

OP_MA = 6.97
OP_NR = 0.0525
STUCK_MA = 1.2e-5
STUCK_NR = 1e-5
STEP = 20e-9
STEPS = 250


def stuck_row():
    config = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    [row] = [spec for spec in config["spec"] if spec["name"] == "startup_stuck"]
    return row


def grid(steps=STEPS):
    return [index * STEP for index in range(steps + 1)]


def write_run(folder, current, across_rb=None, op_ma=OP_MA, op_nr=OP_NR, times=None):
    """The operating point and the record of a run as the deck writes them with wrdata. current and across_rb give
    the supply current in mA and the voltage across RB at each time; across_rb follows the current by default."""
    folder.mkdir(parents=True, exist_ok=True)
    times = grid() if times is None else times
    across_rb = across_rb or (lambda t: current(t) * OP_NR / OP_MA)
    (folder / startup_post.OPERATING_POINT).write_text(
        " vdd                 idd_ma              nr_v               \n"
        f" 1.200000000000e+00  {op_ma:.12e}  {op_nr:.12e} \n")
    rows = [f" {t:.12e}  {current(t):.12e}  {across_rb(t):.12e} \n" for t in times]
    (folder / startup_post.RECORD).write_text(" time                idd_ma              nr_v               \n"
                                              + "".join(rows))
    return folder


def running(ratio):
    """Stuck at the release, then at ratio times the operating-point current."""
    return lambda t: STUCK_MA if t == 0 else ratio * OP_MA


def printed(folder):
    """The figures that the post script prints for folder, read as ngspice prints are read."""
    result = subprocess.run([sys.executable, "-m", "locwell.lna.startup_post", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


# THE ROW

def test_run_that_never_leaves_the_zero_state_fails_the_row(tmp_path):
    folder = write_run(tmp_path, lambda t: STUCK_MA, lambda t: STUCK_NR)
    code, out, _ = printed(folder)
    assert code == 0
    found = spice.read_printed(out, list(startup_post.PRINTED))
    assert found["settle_ratio"] < 1e-5
    assert found["core_ratio"] < 1e-3
    assert not meets(stuck_row(), [found["settle_ratio"]])


def test_settled_run_meets_the_row(tmp_path):
    found = startup_post.figures(write_run(tmp_path, running(1.0)))
    assert found["settle_ratio"] == pytest.approx(1.0, rel=1e-12)
    assert found["core_ratio"] == pytest.approx(1.0, rel=1e-12)
    assert meets(stuck_row(), [found["settle_ratio"]])


@pytest.mark.parametrize("ratio,met", [(0.979, False), (0.981, True), (1.019, True), (1.021, False)])
def test_ratio_just_past_each_limit_fails(tmp_path, ratio, met):
    row = stuck_row()
    assert (row["min"], row["max"]) == (0.98, 1.02)
    found = startup_post.figures(write_run(tmp_path, running(ratio)))
    assert found["settle_ratio"] == pytest.approx(ratio, rel=1e-12)
    assert meets(row, [found["settle_ratio"]]) == met


def test_nan_figure_fails_the_row():
    assert not meets(stuck_row(), [math.nan])


# FINAL VALUE

def test_final_value_is_the_mean_of_the_last_tenth(tmp_path):
    # A ramp from zero to twice the operating current, on uneven steps, has a mean of 1.9 times it there.
    times = [0.0] + [5e-6 * (index / 97) ** 1.3 for index in range(1, 98)]
    found = startup_post.figures(write_run(tmp_path, lambda t: 2 * OP_MA * t / 5e-6, times=times))
    assert found["settle_ratio"] == pytest.approx(1.9, rel=1e-9)


def test_core_ratio_follows_the_voltage_across_rb(tmp_path):
    found = startup_post.figures(write_run(tmp_path, running(1.0), lambda t: STUCK_NR if t == 0 else 0.5 * OP_NR))
    assert found["settle_ratio"] == pytest.approx(1.0, rel=1e-12)
    assert found["core_ratio"] == pytest.approx(0.5, rel=1e-12)


# GARBLED OR MISSING RUNS

@pytest.mark.parametrize("name", [startup_post.OPERATING_POINT, startup_post.RECORD])
def test_missing_file_fails(tmp_path, name):
    (write_run(tmp_path, running(1.0)) / name).unlink()
    with pytest.raises(FigureError, match=f"{name} was not written"):
        startup_post.figures(tmp_path)


@pytest.mark.parametrize("name,change,message", [
    (startup_post.RECORD, lambda text: text.replace("6.970000000000e+00", "nan", 1), "not finite"),
    (startup_post.RECORD, lambda text: text.replace("1.200000000000e-05", "nan", 1), "not finite"),
    (startup_post.OPERATING_POINT, lambda text: text.replace("6.970000000000e+00", "nan"), "not finite"),
    (startup_post.RECORD, lambda text: text.replace("nr_v", "ng_v"), "header"),
    (startup_post.OPERATING_POINT, lambda text: text.replace("  nr_v", ""), "header"),
    (startup_post.RECORD, lambda text: text.replace("e+00", "x+00", 1), "not a row of numbers"),
    (startup_post.RECORD, lambda text: text.splitlines()[0] + "\n", "no rows"),
    (startup_post.RECORD, lambda text: "\n".join(text.splitlines()[:3]) + "\n", "fewer than three"),
    (startup_post.RECORD, lambda text: text.replace("\n 0.000000000000e+00", "\n 1.000000000000e-09", 1),
     "not at the release"),
    (startup_post.OPERATING_POINT, lambda text: text + text.splitlines()[1] + "\n", "more than one"),
])
def test_garbled_file_fails(tmp_path, name, change, message):
    path = write_run(tmp_path, running(1.0)) / name
    path.write_text(change(path.read_text()))
    with pytest.raises(FigureError, match=message):
        startup_post.figures(tmp_path)


def test_time_that_does_not_rise_fails(tmp_path):
    times = grid()
    times[100] = times[99]
    with pytest.raises(FigureError, match="does not rise"):
        startup_post.figures(write_run(tmp_path, running(1.0), times=times))


@pytest.mark.parametrize("op_ma,op_nr", [(0.0, OP_NR), (-OP_MA, OP_NR), (OP_MA, 0.0), (OP_MA, -1e-7)])
def test_operating_point_without_a_running_core_fails(tmp_path, op_ma, op_nr):
    with pytest.raises(FigureError, match="not running"):
        startup_post.figures(write_run(tmp_path, running(1.0), op_ma=op_ma, op_nr=op_nr))


def test_garbled_run_prints_no_figure(tmp_path):
    path = write_run(tmp_path, running(1.0)) / startup_post.RECORD
    path.write_text(path.read_text().replace("6.970000000000e+00", "nan", 1))
    code, out, err = printed(tmp_path)
    assert code == 1
    assert startup_post.RECORD in err
    with pytest.raises(spice.SpiceError, match="printed no value for .*settle_ratio"):
        spice.read_printed(out, ["settle_ratio"])


def test_missing_figure_fails_the_reading():
    text = "idd_op_ma = 6.97\nidd_end_ma = 6.97\ncore_ratio = 1\n"
    with pytest.raises(spice.SpiceError, match="settle_ratio"):
        spice.read_printed(text, list(startup_post.PRINTED))


# COMMAND LINE

def test_main_prints_each_figure_once(tmp_path, capsys):
    assert startup_post.main([str(write_run(tmp_path, running(1.0)))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(startup_post.PRINTED)


def test_main_reads_the_folder_from_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, running(1.0))))
    assert startup_post.main([]) == 0
    assert "settle_ratio = 1" in capsys.readouterr().out


def test_post_script_runs_on_the_standard_library_alone(tmp_path):
    folder = write_run(tmp_path, running(1.0))
    result = subprocess.run([sys.executable, "-S", "-m", "locwell.lna.startup_post", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count(" = ") == len(startup_post.PRINTED)


# THE DECK ON STAND-INS
# NG holds the stand-in's supply current through a 1 mS source, and a divider with 1 pF pulls it to half the supply.
# The .ic holds NG at VSS, so after the release the current follows the divider's time constant.

STAND_IN = """.subckt lna IN OUT VDD VSS
RU VDD NG {divider}
RD NG VSS {divider}
CG NG VSS 1p
GCORE VDD VSS NG VSS 1m
ENR NR VSS NG VSS 0.1
RNR NR VSS 1meg
RPC PC VSS 1g
RI IN VSS 50
RO OUT VSS 50
.ends lna
"""


def stand_in_run(folder, divider):
    spice.run(benches.deck("startup_stuck", STAND_IN.replace("{divider}", divider)), folder, [])
    return startup_post.figures(folder)


def test_stand_in_that_stays_at_zero_fails_the_row(tmp_path):
    found = stand_in_run(tmp_path, "2e12")
    assert found["idd_op_ma"] == pytest.approx(0.6, rel=1e-3)
    assert found["settle_ratio"] < 1e-3
    assert found["core_ratio"] < 1e-3
    assert not meets(stuck_row(), [found["settle_ratio"]])


def test_stand_in_that_starts_within_the_window_meets_the_row(tmp_path):
    # 1 pF on 1 Mohm twice: 0.5 us, a tenth of the window.
    found = stand_in_run(tmp_path, "1meg")
    times, _, across_rb = startup_post.release(tmp_path / startup_post.RECORD)
    assert across_rb[0] == pytest.approx(0.0, abs=1e-9)
    assert found["settle_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert meets(stuck_row(), [found["settle_ratio"]])


# THE LNA'S SCHEMATIC
# At the typical corner and -40 C. Without its start-up device the core takes longer than the window to leave the
# zero state there (design notes, Stuck state).

def lna_run(folder, cells):
    models = spice.model_lines()
    spice.run(benches.deck("startup_stuck", cells, temp=-40, vdd=1.2, models=models), folder, [])
    return startup_post.figures(folder)


def test_lna_with_its_start_up_device_meets_the_row(tmp_path, lna_cells):
    found = lna_run(tmp_path, lna_cells)
    assert meets(stuck_row(), [found["settle_ratio"]])
    assert found["core_ratio"] == pytest.approx(1.0, abs=0.02)


def test_lna_without_its_start_up_device_fails_the_row(tmp_path, lna_cells):
    cells = "\n".join(line for line in lna_cells.splitlines() if not line.startswith("XSU "))
    assert cells != lna_cells
    found = lna_run(tmp_path, cells)
    assert not meets(stuck_row(), [found["settle_ratio"]])
    assert found["core_ratio"] < 0.01
