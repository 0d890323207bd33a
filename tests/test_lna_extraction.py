import pytest

from locwell.lna import extraction
from locwell.lna.extraction import ExtractionError
from locwell.lna.values import ValuesError

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"

[[spec]]
name = "s21_1g"
min = 12
unit = "dB"

[[spec]]
name = "startup_branch"
max = 0.01

[[spec]]
name = "yield_1v08"
min = 0.95
corners = ["tt"]

[[spec]]
name = "area"
max = 9204
unit = "um2"
stretch = true

[[spec]]
name = "iip3"
min = -7.4
stretch = true
"""

EXTRACTED = """row,where,value,unit,netlist
s21_1g,tt,12.1,dB,layout
s21_1g,ss_hot,11.99,dB,layout
startup_branch,tt temp=-40 vdd=1.08,0.004,,layout
startup_branch,tt temp=85 vdd=1.32,0.002,,layout
startup_branch,ss_hot temp=-40 vdd=1.08,0.0101,,layout
startup_branch,ss_hot temp=85 vdd=1.32,0.009,,layout
yield_1v08,"tt vdd=1.08, mean of 40 samples",0.95,,layout
area,the bounding box of lna,12000,um2,layout
"""

SCHEMATIC = """row,where,value,unit,netlist
s21_1g,tt,13.0,dB,schematic
s21_1g,ss_hot,12.7,dB,schematic
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def rows_of(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    limits = write(tmp_path, "limits.toml", LIMITS)
    specs, corners = extraction.read_limits(limits)
    return extraction.table(extraction.read_values(write(tmp_path, "e.csv", extracted)),
                            extraction.read_values(write(tmp_path, "s.csv", schematic)), specs, corners)


def find(rows, name, corner):
    return next(row for row in rows if row[0] == f"``{name}``" and row[1] == corner)


# VERDICTS

def test_value_just_under_a_minimum_is_missed(tmp_path):
    rows = rows_of(tmp_path)
    assert find(rows, "s21_1g", "ss_hot")[-1] == "missed (binding)"
    assert find(rows, "s21_1g", "tt")[-1] == "met (binding)"


def test_value_just_over_a_maximum_misses_the_corner_whatever_the_order(tmp_path):
    first = rows_of(tmp_path)
    lines = EXTRACTED.splitlines()
    swapped = "\n".join(lines[:5] + [lines[6], lines[5]] + lines[7:]) + "\n"
    second = rows_of(tmp_path, swapped)
    for rows in (first, second):
        assert find(rows, "startup_branch", "ss_hot")[2] == "0.009 to 0.0101"
        assert find(rows, "startup_branch", "ss_hot")[-1] == "missed (binding)"
        assert find(rows, "startup_branch", "tt")[-1] == "met (binding)"


def test_yield_at_its_limit_is_met_and_only_at_its_corner(tmp_path):
    rows = rows_of(tmp_path)
    assert find(rows, "yield_1v08", "tt")[-1] == "met (binding)"
    assert not [row for row in rows if row[0] == "``yield_1v08``" and row[1] == "ss_hot"]


def test_schematic_value_stands_beside_the_extracted_one(tmp_path):
    row = find(rows_of(tmp_path), "s21_1g", "ss_hot")
    assert row[2:4] == ["11.99", "12.7"]


def test_area_has_no_schematic_value_and_a_stretch_row_without_bench_is_left_out(tmp_path):
    rows = rows_of(tmp_path)
    assert find(rows, "area", "the bounding box of lna")[3:] == ["-", "<= 9204", "um2", "missed (stretch)"]
    assert not [row for row in rows if row[0] == "``iip3``"]


# ERRORS

def test_binding_row_missing_from_the_extracted_run_fails(tmp_path):
    text = EXTRACTED.replace("s21_1g,ss_hot,11.99,dB,layout\n", "")
    with pytest.raises(ExtractionError, match="s21_1g at ss_hot"):
        rows_of(tmp_path, text)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValuesError, match="not a number"):
        extraction.read_values(write(tmp_path, "e.csv", EXTRACTED.replace("12.1,", "12.1x,")))


def test_value_that_is_not_finite_fails(tmp_path):
    with pytest.raises(ValuesError, match="nan"):
        extraction.read_values(write(tmp_path, "e.csv", EXTRACTED.replace("12.1,", "nan,")))


def test_repeated_value_fails(tmp_path):
    with pytest.raises(ValuesError, match="twice"):
        extraction.read_values(write(tmp_path, "e.csv", EXTRACTED + "s21_1g,tt,12.2,dB,layout\n"))


def test_missing_or_empty_values_file_fails(tmp_path):
    with pytest.raises(ValuesError, match="no values file"):
        extraction.read_values(tmp_path / "none.csv")
    with pytest.raises(ValuesError, match="no row, where and value"):
        extraction.read_values(write(tmp_path, "e.csv", ""))
    with pytest.raises(ValuesError, match="holds no values"):
        extraction.read_values(write(tmp_path, "e.csv", "row,where,value,unit,netlist\n"))


def test_value_in_two_schematic_files_fails(tmp_path):
    extracted = write(tmp_path, "e.csv", EXTRACTED)
    first = write(tmp_path, "s1.csv", SCHEMATIC)
    second = write(tmp_path, "s2.csv", SCHEMATIC)
    with pytest.raises(ExtractionError, match="more than one"):
        extraction.report(extracted, [first, second], write(tmp_path, "limits.toml", LIMITS))


# CORNERS OF THE CONFIGURATION

def test_corner_of_the_configuration_gets_its_rows_after_the_locked_ones(tmp_path):
    config = write(tmp_path, "lna.toml", '[[corner]]\nname = "ss_hot"\n[[corner]]\nname = "ff_wcs_cold"\n')
    extracted = EXTRACTED + "s21_1g,ff_wcs_cold,13.7,dB,layout\n" + \
        "startup_branch,ff_wcs_cold temp=-40 vdd=1.08,0.003,,layout\n"
    text = extraction.report(write(tmp_path, "e.csv", extracted), [write(tmp_path, "s.csv", SCHEMATIC)],
                             write(tmp_path, "limits.toml", LIMITS), config)
    corners = [line.split("- ")[1] for line in text.splitlines() if line.startswith("     - ")
               and line.split("- ")[1] in ("tt", "ss_hot", "ff_wcs_cold")]
    assert corners[:3] == ["tt", "ss_hot", "ff_wcs_cold"]
    assert "13.7" in text


def test_configuration_corner_without_its_rows_fails(tmp_path):
    config = write(tmp_path, "lna.toml", '[[corner]]\nname = "ff_wcs_cold"\n')
    with pytest.raises((ExtractionError, ValuesError)):
        extraction.report(write(tmp_path, "e.csv", EXTRACTED), [write(tmp_path, "s.csv", SCHEMATIC)],
                          write(tmp_path, "limits.toml", LIMITS), config)


def test_configuration_that_does_not_read_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read"):
        extraction.report(write(tmp_path, "e.csv", EXTRACTED), [write(tmp_path, "s.csv", SCHEMATIC)],
                          write(tmp_path, "limits.toml", LIMITS), tmp_path / "missing.toml")
