import math
import subprocess
import sys
from pathlib import Path

import pytest

from locwell.lna import compression_post
from locwell.lna.figures import FigureError
from tests.records import across_load, open_circuit, write_record

ROOT = Path(__file__).resolve().parent.parent
TONE = compression_post.TONE
STEP = 10e-12
REFERENCE = -40.0
RISING = [-26.0 + index for index in range(23)]


def flat_then_falling(levels, knee, loss_per_db, gain=12.0):
    """A gain of gain dB up to knee dBm that falls loss_per_db for each dB of input above it."""
    return [gain - max(0.0, level - knee) * loss_per_db for level in levels]


def write_staircase(folder, levels, gains, first=4e-9, slot=4e-9, record=2e-9, tone=TONE, source_extra=(),
                    output_extra=(), schedule=None, length=None):
    """The record and schedule of a staircase run: slot k holds levels[k] dBm from the source and gains[k] dB more
    across the load, each slot a whole number of periods long. source_extra and output_extra add (slot, frequency,
    dBc) components to one slot."""
    folder.mkdir(parents=True, exist_ok=True)
    count = len(levels) - 1
    stop = first + count * slot if length is None else length
    times = [index * STEP for index in range(round(stop / STEP) + 1)]
    source, output = [], []
    for t in times:
        slot_index = 0 if t < first else min(count, 1 + math.floor((t - first) / slot + 1e-9))
        tone_in = open_circuit(levels[slot_index])
        tone_out = across_load(levels[slot_index] + gains[slot_index])
        s = tone_in * math.sin(2 * math.pi * tone * t)
        o = tone_out * math.sin(2 * math.pi * TONE * t + 0.4)
        s += sum(tone_in * 10 ** (dbc / 20) * math.sin(2 * math.pi * f * t)
                 for k, f, dbc in source_extra if k == slot_index)
        o += sum(tone_out * 10 ** (dbc / 20) * math.sin(2 * math.pi * f * t)
                 for k, f, dbc in output_extra if k == slot_index)
        source.append(s)
        output.append(o)
    write_record(folder / compression_post.RECORD, times, source, output)
    if schedule is None:
        schedule = f"first {first:g}\nslot {slot:g}\nrecord {record:g}\ncount {count}\n"
    (folder / compression_post.SCHEDULE).write_text(schedule)
    return folder


def write_run(folder, levels=None, gains=None, **staircase):
    levels = [REFERENCE] + RISING if levels is None else levels
    gains = flat_then_falling(levels, -16.0, 0.4) if gains is None else gains
    return write_staircase(folder, levels, gains, **staircase)


# FIGURES OF KNOWN STAIRCASES

def test_gain_falling_0_4_db_a_db_above_minus_16_dbm_compresses_at_minus_13_5(tmp_path):
    found = compression_post.figures(write_run(tmp_path))
    assert found["gain_db"] == pytest.approx(12.0, abs=1e-6)
    assert found["p1db_in_dbm"] == pytest.approx(-16.0 + 1.0 / 0.4, abs=1e-6)
    assert found["p1db_out_dbm"] == pytest.approx(-13.5 + 12.0 - 1.0, abs=1e-6)
    assert found["pin_top_dbm"] == pytest.approx(-4.0, abs=1e-6)


def test_point_between_two_levels_is_interpolated_in_dbm(tmp_path):
    levels = [REFERENCE, -30.0, -15.0, -14.0]
    found = compression_post.figures(write_run(tmp_path, levels, [12.0, 12.0, 11.4, 10.6]))
    assert found["p1db_in_dbm"] == pytest.approx(-15.0 + 0.4 / 0.8, abs=1e-6)


def test_expansion_before_compression_is_measured_from_the_reference(tmp_path):
    levels = [REFERENCE, -30.0, -20.0, -15.0, -14.0]
    found = compression_post.figures(write_run(tmp_path, levels, [12.0, 12.3, 12.5, 11.4, 10.6]))
    assert found["gain_db"] == pytest.approx(12.0, abs=1e-6)
    assert found["p1db_in_dbm"] == pytest.approx(-14.5, abs=1e-6)


def test_first_crossing_is_taken_when_the_gain_recovers(tmp_path):
    levels = [REFERENCE, -30.0, -20.0, -18.0, -16.0, -14.0]
    found = compression_post.figures(write_run(tmp_path, levels, [12.0, 12.0, 11.5, 10.5, 11.5, 10.0]))
    assert found["p1db_in_dbm"] == pytest.approx(-19.0, abs=1e-6)


def test_main_prints_each_figure_once(tmp_path, capsys):
    assert compression_post.main([str(write_run(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(compression_post.PRINTED)


def test_post_script_runs_on_the_standard_library_alone(tmp_path):
    folder = write_run(tmp_path)
    result = subprocess.run([sys.executable, "-S", "-m", "locwell.lna.compression_post", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count(" = ") == len(compression_post.PRINTED)


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert compression_post.main([]) == 2


# LIMITS OF THE SWEEP

@pytest.mark.parametrize("loss, passes", [(0.99, False), (1.01, True)])
def test_top_level_just_either_side_of_1_db(tmp_path, loss, passes):
    levels = [-45.0, -30.0, -20.0]
    folder = write_run(tmp_path, levels, [12.0, 12.0, 12.0 - loss])
    if passes:
        assert compression_post.figures(folder)["p1db_in_dbm"] == pytest.approx(-30.0 + 10.0 / 1.01, abs=1e-6)
    else:
        with pytest.raises(FigureError, match="never falls"):
            compression_post.figures(folder)


def test_gain_already_down_at_the_first_step_fails(tmp_path):
    with pytest.raises(FigureError, match="first step"):
        compression_post.figures(write_run(tmp_path, [REFERENCE, -20.0, -15.0], [12.0, 10.9, 10.0]))


@pytest.mark.parametrize("point, passes", [(-20.1, False), (-19.9, True)])
def test_reference_must_lie_20_db_below_the_point(tmp_path, point, passes):
    levels = [REFERENCE, -30.0, point - 0.3, point + 0.3]
    folder = write_run(tmp_path, levels, [12.0, 12.0, 11.5, 10.5])
    if passes:
        assert compression_post.figures(folder)["p1db_in_dbm"] == pytest.approx(point, abs=1e-6)
    else:
        with pytest.raises(FigureError, match="only 19.9 dB below"):
            compression_post.figures(folder)


def test_levels_that_do_not_rise_fail(tmp_path):
    with pytest.raises(FigureError, match="do not rise"):
        compression_post.figures(write_run(tmp_path, [REFERENCE, -20.0, -20.0, -10.0], [12.0, 12.0, 12.0, 10.0]))


# COHERENCE AND SETTLING

@pytest.mark.parametrize("dbc, passes", [(-99.5, False), (-100.5, True)])
def test_source_beside_its_tone_just_either_side_of_the_floor(tmp_path, dbc, passes):
    folder = write_run(tmp_path, source_extra=[(5, 1e9, dbc)])
    if passes:
        compression_post.figures(folder)
    else:
        with pytest.raises(FigureError, match="source of slot 5"):
            compression_post.figures(folder)


def test_source_off_the_grid_is_refused(tmp_path):
    with pytest.raises(FigureError, match="source of slot 0 is not one tone"):
        compression_post.figures(write_run(tmp_path, tone=1.45e9))


@pytest.mark.parametrize("dbc, passes", [(-39.5, False), (-40.5, True)])
def test_output_beside_its_tone_just_either_side_of_the_floor(tmp_path, dbc, passes):
    folder = write_run(tmp_path, output_extra=[(7, 0.5e9, dbc)])
    if passes:
        compression_post.figures(folder)
    else:
        with pytest.raises(FigureError, match="output of slot 7"):
            compression_post.figures(folder)


def test_second_harmonic_at_the_output_is_not_counted_as_unsettled(tmp_path):
    found = compression_post.figures(write_run(tmp_path, output_extra=[(22, 2 * TONE, -20.0)]))
    assert found["p1db_in_dbm"] == pytest.approx(-13.5, abs=1e-6)


def test_record_of_part_of_a_period_is_refused(tmp_path):
    with pytest.raises(FigureError, match="not a whole number of periods"):
        compression_post.figures(write_run(tmp_path, first=6e-9, slot=6e-9, record=2.1e-9))


def test_slot_end_between_two_samples_is_refused(tmp_path):
    folder = write_run(tmp_path)
    (folder / compression_post.SCHEDULE).write_text("first 4.005e-9\nslot 4e-09\nrecord 2e-09\ncount 23\n")
    with pytest.raises(FigureError, match="whole number of 10 ps steps"):
        compression_post.figures(folder)


def test_record_that_stops_before_the_last_slot_fails(tmp_path):
    with pytest.raises(FigureError, match="does not reach over slot 22"):
        compression_post.figures(write_run(tmp_path, length=90e-9))


# THE SCHEDULE

@pytest.mark.parametrize("schedule, message", [
    ("first 4e-9\nslot 4e-9\nrecord 2e-9\n", "gives no count"),
    ("first 4e-9\nslot 4e-9\nrecord 2e-9\ncount 23\ncount 23\n", "line 5 is not one of"),
    ("first 4e-9\nslot 4e-9\nrecord 2e-9\ncount 22.5\n", "not a whole number"),
    ("first 4e-9\nslot 4e-9\nrecord 2e-9\ncount 1\n", "not a whole number of at least 2"),
    ("first 4e-9\nslot four\nrecord 2e-9\ncount 23\n", "line 2 has no number"),
    ("first 4e-9\nslot nan\nrecord 2e-9\ncount 23\n", "not a positive number"),
    ("first 4e-9\nslot -4e-9\nrecord 2e-9\ncount 23\n", "not a positive number"),
    ("first 4e-9 s\nslot 4e-9\nrecord 2e-9\ncount 23\n", "line 1 is not one of"),
    ("first 4e-9\nslot 3e-9\nrecord 2e-9\ncount 23\n", "less time to settle"),
    ("", "gives no first"),
])
def test_garbled_schedule_fails(tmp_path, schedule, message):
    with pytest.raises(FigureError, match=message):
        compression_post.figures(write_run(tmp_path, schedule=schedule))


def test_missing_schedule_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / compression_post.SCHEDULE).unlink()
    with pytest.raises(FigureError, match="schedule.txt was not written"):
        compression_post.figures(folder)


# THE RECORD

def test_missing_record_fails_the_post_script(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / compression_post.RECORD).unlink()
    assert compression_post.main([str(folder)]) == 1
    assert "compression.txt was not written" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "holds no rows"),
    (lambda lines: lines[:3], "fewer than three samples"),
    (lambda lines: [" time v(port2) v(source)"] + lines[1:], "does not start with the header"),
    (lambda lines: lines[:500] + [lines[500].rsplit(" ", 1)[0]] + lines[501:], "line 501 has 2 columns"),
    (lambda lines: lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:], "line 501 is not a row"),
    (lambda lines: lines[:9000] + [" ".join(lines[9000].split()[:2] + ["nan"])] + lines[9001:],
     "line 9001 holds a value that is not finite"),
    (lambda lines: lines[:300] + lines[301:], "not evenly spaced"),
])
def test_garbled_record_fails(tmp_path, change, message):
    folder = write_run(tmp_path)
    path = folder / compression_post.RECORD
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(FigureError, match=message):
        compression_post.figures(folder)
