import pytest

from locwell.lna import crossings
from locwell.lna.crossings import Crossing, CrossingError
from locwell.lna.values import ValuesError, marked

LIMITS = crossings.rows()
RF_VALUES = {"s21_1g": 12.5, "bw": 2.2, "s11": -10.0, "nf": 3.2, "idd": 8.1, "s22": -11.4, "s12": -30.2,
             "fom": 0.88, "stability": 1.34}
DEVICES = {"m1": 422.1, "p1": 181.9, "bias_n": 181.7}


def crossing_folder(folder, crossing, values=RF_VALUES, devices=DEVICES, least=None, startup=None):
    """A crossing's folder as signoff sim leaves it: values.csv, and the headroom command's log."""
    out = folder / crossing.folder_name
    (out / "spec" / "headroom" / "point").mkdir(parents=True)
    where = f"{crossing.corner} temp={crossing.temp:g} vdd={crossing.vdd:g}"
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,layout" for row, value in values.items()]
    lines += [f"{row},{where},{value},,layout" for row, value in (startup or {}).items()]
    (out / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    least = min(devices.values()) if least is None else least
    log = "".join(f"{name}_mv = {value}\n" for name, value in devices.items()) + f"least_mv = {least}\n"
    (out / "spec" / "headroom" / "point" / "command.log").write_text(log)
    return out


ONE = Crossing("ss_cold", 1.08, -40, False, "ss, -40 C, wcs")


# LIMITS

@pytest.mark.parametrize("row,value,missed", [
    ("s21_1g", 12.0, False), ("s21_1g", 11.999, True), ("s11", -8.0, False), ("s11", -7.999, True),
    ("startup_settle", 1.02, False), ("startup_settle", 1.0201, True), ("startup_settle", 0.9799, True),
    ("bw", float("nan"), True),
])
def test_value_just_past_a_limit_misses(row, value, missed):
    assert crossings.missed_rows({row: value}, LIMITS, bool(LIMITS[row].get("stretch"))) == ([row] if missed else [])
    assert marked(value, LIMITS[row]).startswith("**") == missed


def test_limits_file_without_a_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "s21_1g"\nfigure = "rf.s21_1g_db"\nmin = 12\n')
    with pytest.raises(CrossingError, match="no row bw"):
        crossings.rows(path)


def test_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "s21_1g"\nfigure = "rf.s21_1g_db"\nmin = 12\n')
    with pytest.raises(ValuesError, match="no \\[\\[spec\\]\\] rows or no"):
        crossings.rows(path)


# READING

def test_crossing_reads_its_rows_and_headroom(tmp_path):
    [(crossing, figures, devices)] = crossings.read([ONE], crossing_folder(tmp_path, ONE).parent, LIMITS)
    assert figures["s21_1g"] == 12.5
    assert devices == DEVICES


def test_missing_row_fails(tmp_path):
    values = dict(RF_VALUES)
    del values["nf"]
    crossing_folder(tmp_path, ONE, values=values)
    with pytest.raises(CrossingError, match="no value for nf"):
        crossings.read([ONE], tmp_path, LIMITS)


def test_missing_startup_rows_fail_where_the_crossing_has_them(tmp_path):
    crossing = Crossing("ss_cold", 1.2, -40, True)
    crossing_folder(tmp_path, crossing)
    with pytest.raises(CrossingError, match="startup_settle"):
        crossings.read([crossing], tmp_path, LIMITS)


def test_crossing_that_left_no_values_fails(tmp_path):
    with pytest.raises(ValuesError, match="no values file"):
        crossings.read([ONE], tmp_path, LIMITS)


def test_least_that_is_not_the_least_of_the_devices_fails(tmp_path):
    crossing_folder(tmp_path, ONE, least=182.0)
    with pytest.raises(CrossingError, match="not the least"):
        crossings.read([ONE], tmp_path, LIMITS)


def test_garbled_headroom_fails(tmp_path):
    out = crossing_folder(tmp_path, ONE)
    log = out / "spec" / "headroom" / "point" / "command.log"
    log.write_text(log.read_text().replace("m1_mv = 422.1", "m1_mv = 422.1mV"))
    with pytest.raises(CrossingError, match="not a number"):
        crossings.read([ONE], tmp_path, LIMITS)


def test_missing_headroom_log_fails(tmp_path):
    out = crossing_folder(tmp_path, ONE)
    (out / "spec" / "headroom" / "point" / "command.log").unlink()
    with pytest.raises(CrossingError, match="0 headroom runs"):
        crossings.read([ONE], tmp_path, LIMITS)


# REPORT

def test_missed_binding_and_stretch_rows_are_named_and_bold(tmp_path):
    values = dict(RF_VALUES, s21_1g=11.99, s22=-9.9)
    crossing_folder(tmp_path, ONE, values=values)
    text = crossings.write(crossings.read([ONE], tmp_path, LIMITS), LIMITS)
    assert "**11.99**" in text and "**2.20**" not in text
    row = text.split("   * - ss_cold 1.08 V\n")[1].split("\n\n")[0]
    assert "     - s21_1g\n     - s22" in row


@pytest.mark.parametrize("devices", [{"m1": 90.0, "p1": 80.0}, {"p1": 80.0, "m1": 90.0}])
def test_least_headroom_names_its_device_in_either_order(tmp_path, devices):
    crossing_folder(tmp_path, ONE, devices=devices)
    text = crossings.write(crossings.read([ONE], tmp_path, LIMITS), LIMITS)
    assert "80.0 (p1)" in text


def test_command_follows_the_crossing():
    command = crossings.signoff_command(Crossing("ss_cold", 1.08, -40, True), "out")
    assert command[:6] == ["signoff", "sim", crossings.CONFIG, "rf", "headroom", "startup"]
    assert command[command.index("--corner") + 1] == "ss_cold"
    assert ["--at", "vdd=1.08", "--at", "temp=-40"] == command[command.index("--at"):command.index("--at") + 4]
