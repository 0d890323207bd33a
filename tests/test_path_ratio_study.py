import math
import struct

import pytest

from locwell import plot
from locwell.lna import study
from locwell.lna.study import StudyError
from locwell.primitives.rf_transistor import MIN_FINGER, RfTransistor


def committed_lines():
    return study.RESULTS.read_text().splitlines()


def write_lines(tmp_path, lines):
    path = tmp_path / "results.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def changed(tmp_path, level, ratio, column, text):
    """The committed results with one field of one point replaced by text."""
    lines = committed_lines()
    position = study.COLUMNS.index(column)
    for index, line in enumerate(lines):
        fields = line.split(",")
        if line.startswith("#") or fields[0] in ("level", study.DESIGN_LEVEL):
            continue
        if float(fields[0]) == level and float(fields[1]) == ratio:
            fields[position] = text
            lines[index] = ",".join(fields)
            return write_lines(tmp_path, lines)
    raise AssertionError(f"no point {level}, {ratio}")


def row(target_r, **values):
    found = {"target_r": target_r, "level": 1.0}
    found.update(values)
    return found


# RESULTS FILE

def test_committed_results_are_read_whole():
    rows = study.read_results()
    assert len(rows) == 1 + len(study.LEVELS) * len(study.RATIOS)


def test_committed_results_are_reproduced(tmp_path):
    out = tmp_path / "results.csv"
    assert study.main(["sweep", "--results", str(out), "--runs", str(tmp_path / "runs")]) == 0
    assert out.read_text() == study.RESULTS.read_text()


def test_committed_report_is_that_of_the_results(tmp_path):
    out = tmp_path / "report.rst"
    picture = tmp_path / "plot.png"
    assert study.main(["report", "--out", str(out), "--plot", str(picture)]) == 0
    assert out.read_text() == study.REPORT.read_text().replace(study.PLOT.name, picture.name)
    data = picture.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == struct.unpack(">II", study.PLOT.read_bytes()[16:24])


def test_missing_point_fails_the_report(tmp_path):
    lines = [line for line in committed_lines() if not line.startswith("1.2000,0.7000,")]
    assert len(lines) == len(committed_lines()) - 1
    with pytest.raises(StudyError, match=r"lacks the points \[\(1.2, 0.7\)\]"):
        study.read_results(write_lines(tmp_path, lines))


def test_repeated_point_fails_the_report(tmp_path):
    lines = committed_lines()
    lines.append([line for line in lines if line.startswith("0.8000,0.3000,")][0])
    with pytest.raises(StudyError, match="2 times"):
        study.read_results(write_lines(tmp_path, lines))


@pytest.mark.parametrize("text", ["nan", "inf", "", "3.1 dB"])
def test_value_that_is_not_a_finite_number_fails_the_report(tmp_path, text):
    with pytest.raises(StudyError, match="full_ss_hot_nf_max_db"):
        study.read_results(changed(tmp_path, 1.0, 0.5, "full_ss_hot_nf_max_db", text))


def test_missing_column_fails_the_report(tmp_path):
    lines = [",".join(line.split(",")[:-1]) if not line.startswith("#") else line for line in committed_lines()]
    with pytest.raises(StudyError, match="columns"):
        study.read_results(write_lines(tmp_path, lines))


def test_missing_results_file_fails_the_report(tmp_path):
    with pytest.raises(StudyError, match="no results file"):
        study.read_results(tmp_path / "absent.csv")


def test_report_command_without_results_exits_with_an_error(tmp_path):
    with pytest.raises(SystemExit) as raised:
        study.main(["report", "--results", str(tmp_path / "absent.csv"), "--out", str(tmp_path / "r.rst"),
                    "--plot", str(tmp_path / "p.png")])
    assert raised.value.code == 1
    assert not (tmp_path / "r.rst").exists()


@pytest.mark.parametrize("factor,fails", [(1.0201, True), (0.9799, True), (1.0199, False), (0.9801, False)])
def test_point_just_past_its_ratio_tolerance_fails(tmp_path, factor, fails):
    path = changed(tmp_path, 1.0, 0.5, "r", f"{0.5 * factor:.5f}")
    if fails:
        with pytest.raises(StudyError, match="has r ="):
            study.read_results(path)
    else:
        study.read_results(path)


@pytest.mark.parametrize("factor,fails", [(1.0051, True), (0.9949, True), (1.0049, False), (0.9951, False)])
def test_point_just_past_its_current_tolerance_fails(tmp_path, factor, fails):
    design = [line for line in committed_lines() if line.startswith(study.DESIGN_LEVEL)][0]
    current = float(design.split(",")[study.COLUMNS.index("idd_tt_ma")])
    path = changed(tmp_path, 1.2, 0.4, "idd_tt_ma", f"{1.2 * current * factor:.5f}")
    if fails:
        with pytest.raises(StudyError, match="draws"):
            study.read_results(path)
    else:
        study.read_results(path)


# ANALYSIS

def test_least_takes_the_smaller_value_in_either_order():
    low, high = row(0.3, nf=2.5), row(0.2, nf=2.6)
    assert study.least([low, high], "nf") is low
    assert study.least([high, low], "nf") is low


def test_greatest_takes_the_larger_value_in_either_order():
    low, high = row(0.3, fom=1.1), row(0.2, fom=1.2)
    assert study.greatest([low, high], "fom") is high
    assert study.greatest([high, low], "fom") is high


def test_equal_values_give_the_lower_ratio_in_either_order():
    first, second = row(0.4, nf=2.5), row(0.3, nf=2.5)
    assert study.least([first, second], "nf") is second
    assert study.least([second, first], "nf") is second
    assert study.greatest([first, second], "nf") is second


def test_no_points_fail_the_least():
    with pytest.raises(StudyError):
        study.least([], "nf")


def test_discordant_pairs_by_hand():
    assert study.discordant([1, 2, 3, 4], [1, 2, 3, 4]) == 0
    assert study.discordant([1, 2, 3, 4], [4, 3, 2, 1]) == 6
    # (1, 3) swaps 2 and 3, and the tie in the second list counts against (0, 1)
    assert study.discordant([1, 2, 3, 4], [1, 1, 4, 3]) == 2
    with pytest.raises(StudyError):
        study.discordant([1, 2], [1, 2, 3])


def test_gain_bound_stops_at_the_first_miss():
    rows = [row(0.1, full_tt_s21_1g_db=13.0, full_ss_hot_s21_1g_db=12.5),
            row(0.2, full_tt_s21_1g_db=12.5, full_ss_hot_s21_1g_db=11.99),
            row(0.3, full_tt_s21_1g_db=12.5, full_ss_hot_s21_1g_db=12.1)]
    assert study.gain_bound(rows, 1.0, 12.0) == 0.1
    assert study.gain_bound(rows[1:], 1.0, 12.0) is None


# RE-SIZING

HELD = {"amps_per_nm": 4.4e-8, "gm_per_amp": 7.5, "idd_a": 8e-3}
P2 = RfTransistor("p", 2000, 10, 300, dummies=True)


def state(total=8e-3, i2=4e-3, i3=3.4e-3, gm2=0.04, gm3=0.0255):
    return {"i2": i2, "i3": i3, "ip2": i2 - i3, "gm2": gm2, "gm3": gm3, "total": total}


def test_point_on_its_targets_keeps_its_widths():
    rf = 600.0
    now = state()
    widths = {"m2": 180000, "m3": now["i3"] / HELD["amps_per_nm"], "p2": 20000}
    now["gm3"] = HELD["gm_per_amp"] * now["i3"]
    ratio = now["gm2"] * 50 / ((50 + rf) * now["gm3"])
    new = study.next_widths(widths, now, 8e-3, ratio, rf, HELD, P2)
    assert new["m2"] == pytest.approx(widths["m2"])
    assert new["m3"] == pytest.approx(widths["m3"], rel=1e-6)
    assert new["p2"] == 20000


def test_current_short_of_its_level_widens_m2_alone_in_proportion():
    now = state(total=7.9e-3)
    widths = {"m2": 180000, "m3": 77000, "p2": 20000}
    new = study.next_widths(widths, now, 8e-3, 0.3, 600.0, HELD, P2)
    assert new["m2"] == pytest.approx(180000 * 4.1 / 4.0)


def test_larger_ratio_narrows_m3_and_widens_p2():
    now = state()
    widths = {"m2": 180000, "m3": 77000, "p2": 20000}
    low = study.next_widths(widths, now, 8e-3, 0.3, 600.0, HELD, P2)
    high = study.next_widths(widths, now, 8e-3, 0.6, 600.0, HELD, P2)
    assert high["m3"] < low["m3"]
    assert high["p2"] > low["p2"]


def test_ratio_that_needs_all_of_m2_current_puts_p2_at_its_smallest():
    now = state()
    new = study.next_widths({"m2": 180000, "m3": 77000, "p2": 20000}, now, 8e-3, 0.05, 600.0, HELD, P2)
    assert new["p2"] == MIN_FINGER
    assert new["m3"] > 77000


def test_current_that_leaves_m2_nothing_fails():
    with pytest.raises(StudyError, match="no current"):
        study.next_widths({"m2": 180000, "m3": 77000, "p2": 20000}, state(), 3e-3, 0.3, 600.0, HELD, P2)


@pytest.mark.parametrize("total,fingers,width", [(178000, 89, 2000), (8450, 5, 1690), (300, 1, MIN_FINGER),
                                                 (4001, 3, 1330)])
def test_device_of_a_total_width(total, fingers, width):
    cell = study.device(P2, total)
    assert (cell.fingers, cell.width) == (fingers, width)
    assert (cell.polarity, cell.length, cell.dummies) == ("p", 300, True)


# PLOT

def test_plot_of_a_series_with_a_nan_fails(tmp_path):
    series = plot.Series("s", [0.1, 0.2], [1.0, math.nan], 0x0000ff)
    with pytest.raises(plot.PlotError, match="not finite"):
        plot.line_plot(tmp_path / "p.png", [plot.Panel("t", [series])], "x")
    assert not (tmp_path / "p.png").exists()


def test_plot_of_unpaired_values_fails(tmp_path):
    series = plot.Series("s", [0.1, 0.2], [1.0], 0x0000ff)
    with pytest.raises(plot.PlotError, match="1 y values"):
        plot.line_plot(tmp_path / "p.png", [plot.Panel("t", [series])], "x")


@pytest.mark.parametrize("low,high,ticks", [(0.1, 1.5, 9), (2.2, 5.6, 9), (3.0, 3.0, 7)])
def test_axis_ticks_cover_the_values(low, high, ticks):
    start, stop, values = plot.ticks(low, high)
    assert start <= low and stop >= high
    assert len(values) == ticks


def test_point_that_misses_its_targets_within_its_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "STEPS", 1)
    chosen = study.design.load()
    corner = study.evaluation.corners()["tt"]
    with pytest.raises(StudyError, match="no sizes within 1 runs"):
        study.resize(chosen, corner, 8e-3, 0.7, tmp_path, HELD, "a point far from the design")


def test_sweep_with_a_failing_point_writes_no_results(tmp_path, monkeypatch):
    def broken(task):
        if task[:2] == (1.2, 0.9):
            raise StudyError("no sizes within 12 runs")
        return {column: 1.0 for column in study.COLUMNS}
    monkeypatch.setattr(study, "design_row", lambda folder: ({column: 1.0 for column in study.COLUMNS}, HELD))
    monkeypatch.setattr(study, "point", broken)
    out = tmp_path / "results.csv"
    with pytest.raises(SystemExit) as raised:
        study.main(["sweep", "--results", str(out), "--runs", str(tmp_path / "runs"), "--jobs", "2"])
    assert raised.value.code == 1
    assert not out.exists()
