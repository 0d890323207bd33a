import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from locwell.checks import antenna, geometry, layers
from locwell.checks.antenna import METALS, RULES, AntennaError, read_report, run_cells, run_deck

TABLE = geometry.layer_table()
KIT_RULES = layers.kit_folder() / "libs.tech/klayout/tech/drc/rule_decks"


# REPORTS
# Written here in the form of the deck's report database, with every rule of the deck listed unless told.

def report_text(cell, markers=(), rules=RULES):
    categories = "".join(f"<category><name>{rule}</name><description/><categories/></category>" for rule in rules)
    items = "".join(f"<item><tags/><category>'{rule}'</category><cell>{cell}</cell><visited>false</visited>"
                    f"<multiplicity>{multiplicity}</multiplicity><values><value>polygon: (0,0;0,1;1,1;1,0)</value>"
                    f"</values></item>" for rule, multiplicity in markers)
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><description/><original-file/><generator/>'
            f"<top-cell>{cell}</top-cell><tags/><categories>{categories}</categories>"
            f"<cells><cell><name>{cell}</name><variant/></cell></cells><items>{items}</items></report-database>\n")


def write_report(folder, cell="case", **report):
    path = Path(folder) / f"{cell}_{cell}_antenna.lyrdb"
    path.write_text(report_text(cell, **report))
    return path


def test_report_without_markers_counts_nothing(tmp_path):
    assert read_report(write_report(tmp_path), "case") == {}


def test_markers_are_counted_by_rule(tmp_path):
    markers = [("Ant.b_TopMetal1", 1), ("Ant.b_TopMetal2", 1), ("Ant.b_TopMetal1", 1), ("Ant.a", 2)]
    assert read_report(write_report(tmp_path, markers=markers), "case") == {"Ant.b_TopMetal1": 2,
                                                                            "Ant.b_TopMetal2": 1, "Ant.a": 2}


def test_missing_report_fails(tmp_path):
    with pytest.raises(AntennaError, match="no report"):
        read_report(tmp_path / "case_case_antenna.lyrdb", "case")


@pytest.mark.parametrize("garble,message", [
    (lambda text: text[:len(text) // 2], "cannot be read"),
    (lambda text: "", "cannot be read"),
    (lambda text: text.replace("report-database", "database"), "not a report database"),
    (lambda text: text.replace("<top-cell>case", "<top-cell>other"), "report on other"),
    (lambda text: text.replace("'Ant.a'", "'Ant.z'"), "names no rule"),
    (lambda text: text.replace("<multiplicity>1", "<multiplicity>one"), "multiplicity"),
    (lambda text: text.replace("<multiplicity>1", "<multiplicity>0"), "multiplicity"),
    (lambda text: re.sub("<items>.*</items>", "", text), "no categories or items"),
], ids=["truncated", "empty", "other_root", "other_cell", "unknown_rule", "word_multiplicity", "zero_multiplicity",
        "no_items"])
def test_garbled_report_fails(tmp_path, garble, message):
    path = write_report(tmp_path, markers=[("Ant.a", 1)])
    path.write_text(garble(path.read_text()))
    with pytest.raises(AntennaError, match=message):
        read_report(path, "case")


@pytest.mark.parametrize("rules", [(), RULES[:-1]], ids=["no_rules", "one_rule_short"])
def test_report_of_a_deck_that_stopped_early_fails(tmp_path, rules):
    with pytest.raises(AntennaError, match="did not finish"):
        read_report(write_report(tmp_path, rules=rules), "case")


# DECK RUNS
# A stand-in for run_drc.py, run as the real one is, that writes the given report, if any, prints the given line,
# takes the given action and exits with the given code.

STAND_IN = """import sys
from pathlib import Path
options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
report = Path(options["run_dir"]) / f"{{Path(options['path']).stem}}_{{options['topcell']}}_antenna.lyrdb"
text = {report!r}
if text is not None:
    report.write_text(text.replace("CELL", options["topcell"]))
print({line!r})
{action}
sys.exit({code})
"""


def stand_in(folder, code, line="", report=None, action=""):
    path = Path(folder) / "ihp-sg13g2" / antenna.DECK
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(STAND_IN.format(code=code, line=line, report=report, action=action))
    return path


def gds_of(folder, cell="case"):
    path = Path(folder) / "gds" / f"{cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.create_cell(cell)
    layout.write(str(path))
    return path


def run_stand_in(tmp_path, code, line="", report=None, action="", timeout=antenna.TIME_OUT):
    deck = stand_in(tmp_path, code, line, report, action)
    return run_deck("case", gds_of(tmp_path), tmp_path / "antenna" / "case", deck, timeout)


FOUND = "KLayout DRC Check Failed: Violations were detected in the layout."
PASSED = "KLayout DRC Check Passed: No DRC violations detected in the layout."


def test_deck_that_passes_with_an_empty_report_passes(tmp_path):
    result = run_stand_in(tmp_path, 0, PASSED, report_text("CELL"))
    assert not result.error and result.total == 0


def test_deck_that_finds_violations_gives_their_count(tmp_path):
    result = run_stand_in(tmp_path, 1, FOUND, report_text("CELL", [("Ant.b_Metal1", 1), ("Ant.b_Metal2", 1)]))
    assert not result.error
    assert result.counts == {"Ant.b_Metal1": 1, "Ant.b_Metal2": 1}


KILL = "import os, signal; os.kill(os.getpid(), signal.SIGKILL)"


@pytest.mark.parametrize("code,line,report,action,message", [
    (1, "ERROR: RuntimeError: 'source': Cell name case not found", None, "", "Cell name case not found"),
    (1, "subprocess.CalledProcessError: returned non-zero exit status 1.", report_text("CELL", rules=()), "",
     "exit code 1"),
    (1, FOUND, None, "", "no report"),
    (1, FOUND, report_text("CELL"), "", "holds none"),
    (0, PASSED, None, "", "no report"),
    (0, PASSED, report_text("CELL", [("Ant.a", 1)]), "", "holds 1 markers"),
    (2, "", report_text("CELL"), "", "exit code 2"),
    (0, "", report_text("CELL"), KILL, "exit code -9"),
], ids=["error_and_no_report", "error_and_the_report_of_a_crash", "violations_without_a_report",
        "violations_without_markers", "pass_without_a_report", "pass_with_markers", "usage_error", "killed"])
def test_deck_run_that_cannot_be_read_fails(tmp_path, code, line, report, action, message):
    result = run_stand_in(tmp_path, code, line, report, action)
    assert message in result.error


def test_deck_past_its_time_out_fails(tmp_path):
    result = run_stand_in(tmp_path, 0, PASSED, report_text("CELL"), "import time; time.sleep(30)", timeout=1)
    assert "ran past 1 s" in result.error


def test_missing_gds_fails(tmp_path):
    deck = stand_in(tmp_path, 0, PASSED, report_text("CELL"))
    result = run_deck("case", tmp_path / "gds" / "case.gds", tmp_path / "antenna" / "case", deck)
    assert result.error.startswith("no GDS")


def test_missing_deck_fails(tmp_path):
    result = run_deck("case", gds_of(tmp_path), tmp_path / "antenna" / "case", tmp_path / "run_drc.py")
    assert result.error.startswith("no antenna deck")


def test_report_left_by_an_earlier_run_is_not_read(tmp_path):
    folder = tmp_path / "antenna" / "case"
    folder.mkdir(parents=True)
    write_report(folder)
    result = run_stand_in(tmp_path, 0, PASSED)
    assert "no report" in result.error


def test_check_that_crashes_on_a_cell_fails_that_cell(tmp_path, monkeypatch):
    def crash(*arguments):
        raise PermissionError("build/antenna/case")

    monkeypatch.setattr(antenna, "run_deck", crash)
    result, = run_cells(["case"], tmp_path, tmp_path / "run_drc.py")
    assert result.error.startswith("the check crashed: PermissionError")


@pytest.mark.parametrize("code,line,markers,status", [
    (0, PASSED, [], 0),
    (1, FOUND, [("Ant.b_TopMetal1", 1)], 1),
    (1, "ERROR: klayout crashed", None, 2),
], ids=["clean", "violations", "crash"])
def test_command_line_status(tmp_path, capsys, code, line, markers, status):
    stand_in(tmp_path, code, line, None if markers is None else report_text("CELL", markers))
    gds_of(tmp_path)
    assert antenna.main(["--build", str(tmp_path), "--pdk-root", str(tmp_path), "case"]) == status
    out = capsys.readouterr().out
    assert out.splitlines()[0].split()[-1] == "total"
    if markers:
        assert out.splitlines()[:2] == ["cell  Ant.b_TopMetal1  total", "case                1      1"]


def test_command_line_without_pdk_root_fails(tmp_path, capsys, monkeypatch):
    gds_of(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert antenna.main(["--build", str(tmp_path), "case"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_command_line_with_a_missing_gds_fails(tmp_path, capsys):
    stand_in(tmp_path, 0, PASSED, report_text("CELL"))
    gds_of(tmp_path, "case")
    assert antenna.main(["--build", str(tmp_path), "--pdk-root", str(tmp_path), "case", "gone"]) == 2
    out = capsys.readouterr().out
    assert ["gone", "failed"] in [line.split() for line in out.splitlines()]
    assert "gone: no GDS" in out


# PLANTED GATES
# An NMOS gate of 1 um by 0.5 um, whose poly runs off the active area to one contact under a Metal1 plate 10 um
# wide. The plate's height sets the ratio of Metal1 to gate area a little over or under the kit's Ant.b limit.
# Nothing ties the net to diffusion, so the deck sees no protection diode. In nm at a database unit of 1 nm.

LIMIT = json.loads((KIT_RULES / "sg13g2_tech_default.json").read_text())["drc_rules"]["Ant_b"]
GATE = (500, 1000)
PLATE_WIDTH = 10000
MARGIN = 0.002


def plate_height(over):
    return round(LIMIT * (1 + (MARGIN if over else -MARGIN)) * GATE[0] * GATE[1] / PLATE_WIDTH)


def hand_ratio(over):
    return PLATE_WIDTH * plate_height(over) / (GATE[0] * GATE[1])


def planted(folder, cell, over):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*TABLE[layer + ".drawing"])).insert(db.Box(x1, y1, x2, y2))

    length, width = GATE
    box("Activ", 0, 0, 2 * length, width)
    box("GatPoly", length // 2, -180, length // 2 + length, width + 600)
    box("Cont", length - 80, width + 370, length + 80, width + 530)
    box("Metal1", length - PLATE_WIDTH // 2, width + 300, length + PLATE_WIDTH // 2, width + 300 + plate_height(over))
    path = Path(folder) / "gds" / f"{cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def planted_runs(tmp_path_factory):
    """The real deck on both gates, once."""
    build = tmp_path_factory.mktemp("planted")
    planted(build, "over", True)
    planted(build, "under", False)
    over, under = run_cells(["over", "under"], build)
    return build, over, under


def test_planted_ratios_sit_either_side_of_the_limit():
    assert LIMIT == 200
    assert hand_ratio(True) == pytest.approx(200.4)
    assert hand_ratio(False) == pytest.approx(199.6)


@pytest.mark.parametrize("over", [True, False])
def test_planted_ratio_measured_from_the_gds(tmp_path, over):
    layout = db.Layout()
    layout.read(str(planted(tmp_path, "case", over)))
    top = layout.top_cell()

    def drawn(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*TABLE[layer + ".drawing"])))

    gate = drawn("Activ") & drawn("GatPoly")
    assert gate.area() == GATE[0] * GATE[1]
    assert drawn("Metal1").area() / gate.area() == pytest.approx(hand_ratio(over), abs=1e-9)


def test_gate_just_over_the_limit_fails_through_the_deck(planted_runs):
    build, over, _ = planted_runs
    assert not over.error
    assert over.counts == {f"Ant.b_{metal}": 1 for metal in METALS}

    # the deck's own ratio and limit, from its report
    root = ElementTree.parse(antenna.report_path(build / "antenna" / "over", "over.gds", "over")).getroot()
    values = [value.text for value in root.find("items").iter("value")]
    ratio = next(float(text.split()[-1]) for text in values if text.startswith("[#m1_ratio]"))
    assert ratio == pytest.approx(hand_ratio(True), abs=1e-6)
    described = {category.findtext("name"): category.findtext("description") for category in root.iter("category")}
    assert f"= {float(LIMIT)}." in described["Ant.b_Metal1"]


def test_gate_just_under_the_limit_passes_through_the_deck(planted_runs):
    _, _, under = planted_runs
    assert not under.error
    assert under.total == 0
