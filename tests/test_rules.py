import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from locwell.checks import layers, rules
from locwell.checks.layers import CheckError

TABLE = rules.layer_table()

# The cases are drawn here with klayout.db, in nm at a database unit of 1 nm, and written to tmp_path. Each case's
# figure follows from how it is drawn, and the check must report it to the nm.


class Drawing:
    def __init__(self, name="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        purpose = layer if "." in layer else layer + ".drawing"
        self.cell.shapes(self.layout.layer(*TABLE[purpose])).insert(db.Box(x1, y1, x2, y2))

    def write(self, folder):
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def findings(folder, drawing):
    path = drawing.write(folder)
    return {finding.rule: finding for finding in rules.check_cell(path, drawing.cell.name, TABLE)}


# LU.B CASES
# A ptap strip 0.3 um wide and 30 um tall at x = 0, and N+ areas 1 um tall beside it at mid height, so the far end
# of an area is its distance to the tie.

TIE = (0, 0, 300, 30000)


def tie(drawing, box=TIE):
    drawing.box("Activ", *box)
    drawing.box("pSD", *box)


def n_plus(drawing, near, far, y=15000):
    """An N+ area from near to far, in nm from the tie's right edge (negative: from its left edge, leftward)."""
    if far > 0:
        drawing.box("Activ", TIE[2] + near, y, TIE[2] + far, y + 1000)
    else:
        drawing.box("Activ", TIE[0] + far, y, TIE[0] + near, y + 1000)


def lu_b_of_one_area(tmp_path, far):
    """LU.b of one N+ area 1 um beside the tie, reaching far nm from it."""
    drawing = Drawing()
    tie(drawing)
    n_plus(drawing, 1000, far)
    return findings(tmp_path, drawing)["LU.b"]


def test_n_plus_19p99um_from_its_tie_passes(tmp_path):
    finding = lu_b_of_one_area(tmp_path, 19990)
    assert finding.result == "pass"
    assert finding.figure == pytest.approx(19.99, abs=1e-9)
    assert finding.margin == pytest.approx(0.01, abs=1e-9)
    assert finding.where.split()[:2] == ["N+", "20.290"]


def test_n_plus_20p01um_from_its_tie_fails(tmp_path):
    finding = lu_b_of_one_area(tmp_path, 20010)
    assert finding.result == "fail"
    assert finding.figure == pytest.approx(20.01, abs=1e-9)
    assert finding.margin == pytest.approx(-0.01, abs=1e-9)
    assert finding.where.split()[:2] == ["N+", "20.310"]


def test_n_plus_in_an_nwell_is_not_counted(tmp_path):
    drawing = Drawing()
    tie(drawing)
    n_plus(drawing, 1000, 5000)
    n_plus(drawing, 24000, 30000, y=20000)
    drawing.box("NWell", TIE[2] + 23000, 19000, TIE[2] + 31000, 22000)
    assert findings(tmp_path, drawing)["LU.b"].figure == pytest.approx(5.0, abs=1e-9)


def test_n_plus_only_in_an_nwell_has_no_case(tmp_path):
    drawing = Drawing()
    tie(drawing)
    n_plus(drawing, 24000, 30000)
    drawing.box("NWell", TIE[2] + 23000, 14000, TIE[2] + 31000, 17000)
    finding = findings(tmp_path, drawing)["LU.b"]
    assert finding.result == "no case" and finding.ok


@pytest.mark.parametrize("first,second", [(15000, -19000), (-19000, 15000), (19000, -15000), (-15000, 19000)],
                         ids=["15_right_then_19_left", "19_left_then_15_right", "19_right_then_15_left",
                              "15_left_then_19_right"])
def test_farther_of_two_areas_is_reported(tmp_path, first, second):
    drawing = Drawing()
    tie(drawing)
    n_plus(drawing, 1000 if first > 0 else -1000, first)
    n_plus(drawing, 1000 if second > 0 else -1000, second, y=20000)
    finding = findings(tmp_path, drawing)["LU.b"]
    assert finding.figure == pytest.approx(19.0, abs=1e-9)
    far = max((first, second), key=abs)
    assert finding.where.split()[1] == (f"{(TIE[2] + far) / 1000:.3f}" if far > 0 else f"{far / 1000:.3f}")


def test_gate_is_not_counted_as_n_plus(tmp_path):
    drawing = Drawing()
    tie(drawing)
    n_plus(drawing, 1000, 25000)
    drawing.box("GatPoly", TIE[2] + 18000, 14000, TIE[2] + 18500, 17000)
    drawing.box("GatPoly", TIE[2] + 18500, 14000, TIE[2] + 26000, 17000)
    assert findings(tmp_path, drawing)["LU.b"].figure == pytest.approx(18.0, abs=1e-9)


def test_middle_line_between_two_ties_is_found(tmp_path):
    # Ties above and below a wide N+ area leave their largest distance all along the middle line.
    drawing = Drawing()
    tie(drawing, (0, 0, 30000, 300))
    tie(drawing, (0, 30300, 30000, 30600))
    drawing.box("Activ", 1000, 1300, 29000, 29301)
    finding = findings(tmp_path, drawing)["LU.b"]
    assert finding.figure == pytest.approx(15.0, abs=1e-9)
    x, y = (float(value) for value in finding.where.split()[1:])
    assert y == 15.3 and 1.0 <= x <= 29.0


def test_point_equally_far_from_three_ties_is_found(tmp_path):
    # Tie corners at (0, 0), (24, 0) and (12, 16) um put the centre of their circle at (12, 3.5) um, 12.5 um from
    # each, inside the area.
    drawing = Drawing()
    tie(drawing, (-300, -300, 0, 0))
    tie(drawing, (24000, -300, 24300, 0))
    tie(drawing, (11850, 16000, 12150, 16300))
    drawing.box("Activ", 6000, 1000, 18000, 8000)
    finding = findings(tmp_path, drawing)["LU.b"]
    assert finding.figure == pytest.approx(12.5, abs=1e-9)
    assert finding.where == "N+ 12.000 3.500"


def test_corner_distance_is_exact(tmp_path):
    # A 3-4-5 triangle: the area's far corner lies 12 um across and 16 um up from the tie's corner.
    drawing = Drawing()
    tie(drawing, (0, 0, 300, 300))
    drawing.box("Activ", 1300, 1300, 12300, 16300)
    finding = findings(tmp_path, drawing)["LU.b"]
    assert finding.figure == pytest.approx(20.0, abs=1e-9)
    assert finding.where == "N+ 12.300 16.300" and finding.result == "pass"


def test_n_plus_without_a_tie_fails(tmp_path):
    drawing = Drawing()
    n_plus(drawing, 1000, 2000)
    finding = findings(tmp_path, drawing)["LU.b"]
    assert finding.result == "fail"
    assert "no substrate tie" in finding.where


def test_tie_in_an_nwell_does_not_count(tmp_path):
    drawing = Drawing()
    tie(drawing)
    drawing.box("NWell", -500, -500, 800, 30500)
    n_plus(drawing, 1000, 2000)
    assert findings(tmp_path, drawing)["LU.b"].result == "fail"


# SPACING CASES
# A wide line along x from 0 and a neighbour above it, both 2 um long; the neighbour is shifted left so that the two
# run side by side for run nm.

def lines(metal, width, space, run, neighbour=200, length=2000, layer=None):
    drawing = Drawing()
    shift = length - run
    drawing.box(layer or metal, 0, 0, length, width)
    drawing.box(layer or metal, -shift, width + space, length - shift, width + space + neighbour)
    return drawing


def gap(metal, width, space, run):
    return f"{metal} 0.000 {width / 1000:.3f} {run / 1000:.3f} {(width + space) / 1000:.3f}"


def test_metal1_wide_line_at_0p219um_fails(tmp_path):
    finding = findings(tmp_path, lines("Metal1", 310, 219, 1010, neighbour=160))["M1.e"]
    assert finding.result == "fail"
    assert finding.figure == pytest.approx(0.219, abs=1e-9)
    assert finding.margin == pytest.approx(-0.001, abs=1e-9)
    assert finding.where == gap("Metal1", 310, 219, 1010)


def test_metal1_wide_line_at_0p221um_passes(tmp_path):
    finding = findings(tmp_path, lines("Metal1", 310, 221, 1010, neighbour=160))["M1.e"]
    assert finding.result == "pass"
    assert finding.figure == pytest.approx(0.221, abs=1e-9)
    assert finding.where == gap("Metal1", 310, 221, 1010)


def test_metal1_run_of_0p99um_is_not_counted(tmp_path):
    finding = findings(tmp_path, lines("Metal1", 310, 219, 990, neighbour=160))["M1.e"]
    assert finding.result == "no case" and finding.ok


def test_metal1_line_0p29um_wide_is_not_counted(tmp_path):
    finding = findings(tmp_path, lines("Metal1", 290, 219, 1010, neighbour=160))["M1.e"]
    assert finding.result == "no case" and finding.ok


@pytest.mark.parametrize("below", [True, False], ids=["0p23_below_0p25_above", "0p25_below_0p23_above"])
def test_least_of_two_spacings_is_reported(tmp_path, below):
    drawing = lines("Metal1", 400, 230 if below else 250, 1500, neighbour=160)
    drawing.box("Metal1", 0, -(250 if below else 230) - 160, 2000, -(250 if below else 230))
    finding = findings(tmp_path, drawing)["M1.e"]
    assert finding.figure == pytest.approx(0.23, abs=1e-9)
    assert finding.where.split()[2] == ("0.400" if below else "-0.230")


@pytest.mark.parametrize("metal", rules.METALN)
@pytest.mark.parametrize("width,space,result", [(390, 239, "no case"), (400, 239, "fail"), (400, 241, "pass")],
                         ids=["0p39_wide_at_0p239", "0p40_wide_at_0p239", "0p40_wide_at_0p241"])
def test_metaln_wide_line(tmp_path, metal, width, space, result):
    finding = findings(tmp_path, lines(metal, width, space, 1010))["Mn.e"]
    assert finding.result == result
    if result != "no case":
        assert finding.figure == pytest.approx(space / 1000, abs=1e-9)
        assert finding.where == gap(metal, width, space, 1010)


@pytest.mark.parametrize("metal,rule,width,space,result", [
    ("Metal1", "M1.e", 310, 219, "fail"), ("Metal1", "M1.e", 310, 221, "pass"),
    *[(metal, "Mn.e", 400, space, result) for metal in rules.METALN
      for space, result in ((210, "fail"), (239, "fail"), (241, "pass"))]],
    ids=lambda value: f"{value / 1000:g}".replace(".", "p") if isinstance(value, int) else value)
def test_two_wide_lines_facing_each_other(tmp_path, metal, rule, width, space, result):
    finding = findings(tmp_path, lines(metal, width, space, 1010, neighbour=width))[rule]
    assert finding.result == result
    assert finding.figure == pytest.approx(space / 1000, abs=1e-9)
    assert finding.where == gap(metal, width, space, 1010)


@pytest.mark.parametrize("space,result", [(239, "fail"), (241, "pass")], ids=["0p239", "0p241"])
def test_notch_between_two_wide_arms_of_one_line(tmp_path, space, result):
    drawing = Drawing()
    drawing.box("Metal2", 0, 0, 2000, 400)
    drawing.box("Metal2", 0, 400 + space, 2000, 800 + space)
    drawing.box("Metal2", 2000, 0, 2400, 800 + space)
    finding = findings(tmp_path, drawing)["Mn.e"]
    assert finding.result == result
    assert finding.figure == pytest.approx(space / 1000, abs=1e-9)
    assert finding.where == gap("Metal2", 400, space, 2000)


@pytest.mark.parametrize("wide_run,result", [(1000, "no case"), (1010, "fail")], ids=["1um_wide", "1p01um_wide"])
def test_neighbour_counts_only_along_the_wide_stretch(tmp_path, wide_run, result):
    # A line 0.2 um wide with a stretch 0.4 um wide at its right end, under a narrow neighbour along all of it.
    drawing = Drawing()
    drawing.box("Metal2", 0, 0, 3000, 200)
    drawing.box("Metal2", 3000 - wide_run, -200, 3000, 200)
    drawing.box("Metal2", 0, 439, 3000, 639)
    finding = findings(tmp_path, drawing)["Mn.e"]
    assert finding.result == result
    if result == "fail":
        assert finding.figure == pytest.approx(0.239, abs=1e-9)


@pytest.mark.parametrize("metal", ("Metal1",) + rules.METALN)
@pytest.mark.parametrize("space,result", [(590, "fail"), (610, "pass")], ids=["0p59", "0p61"])
def test_line_over_10um_wide_and_long(tmp_path, metal, space, result):
    rule = "M1.f" if metal == "Metal1" else "Mn.f"
    finding = findings(tmp_path, lines(metal, 10010, space, 10010, length=12000))[rule]
    assert finding.result == result
    assert finding.figure == pytest.approx(space / 1000, abs=1e-9)
    assert finding.where == gap(metal, 10010, space, 10010)


@pytest.mark.parametrize("width,run", [(10000, 10010), (10010, 10000)], ids=["10um_wide", "10um_run"])
def test_line_at_10um_is_not_counted(tmp_path, width, run):
    finding = findings(tmp_path, lines("Metal2", width, 590, run, length=12000))["Mn.f"]
    assert finding.result == "no case"


@pytest.mark.parametrize("space,result", [(4990, "fail"), (5010, "pass")], ids=["4p99", "5p01"])
def test_topmetal2_wide_line(tmp_path, space, result):
    finding = findings(tmp_path, lines("TopMetal2", 5010, space, 50100, neighbour=2000, length=60000))["TM2.bR"]
    assert finding.result == result
    assert finding.figure == pytest.approx(space / 1000, abs=1e-9)
    assert finding.where == gap("TopMetal2", 5010, space, 50100)


def test_topmetal2_line_in_an_inductor_is_not_counted(tmp_path):
    drawing = lines("TopMetal2", 5010, 4990, 50100, neighbour=2000, length=60000)
    drawing.box("IND", -20000, -1000, 61000, 13000)
    assert findings(tmp_path, drawing)["TM2.bR"].result == "no case"


def test_topmetal2_run_of_50um_is_not_counted(tmp_path):
    finding = findings(tmp_path, lines("TopMetal2", 5010, 4990, 50000, neighbour=2000, length=60000))["TM2.bR"]
    assert finding.result == "no case"


# INPUTS THAT FAIL

def test_gds_that_does_not_open_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    [finding] = rules.check_cell(path, "broken", TABLE)
    assert finding.result == "fail" and "does not open" in finding.error


def test_missing_gds_fails(tmp_path):
    [finding] = rules.check_cell(tmp_path / "absent.gds", "absent", TABLE)
    assert finding.result == "fail" and "no such file" in finding.error


def test_gds_without_its_cell_fails(tmp_path):
    drawing = Drawing("other")
    tie(drawing)
    path = drawing.write(tmp_path)
    [finding] = rules.check_cell(path, "case", TABLE)
    assert finding.result == "fail" and "has no cell case (top cells: other)" in finding.error


def test_empty_cell_fails(tmp_path):
    [finding] = rules.check_cell(Drawing().write(tmp_path), "case", TABLE)
    assert finding.result == "fail" and "holds no shapes" in finding.error


def test_cell_with_no_shape_on_a_layer_read_fails(tmp_path):
    drawing = Drawing()
    drawing.box("TopMetal1", 0, 0, 2000, 2000)
    [finding] = rules.check_cell(drawing.write(tmp_path), "case", TABLE)
    assert finding.result == "fail" and "no shape on any layer that the rules read" in finding.error


def layer_table_without(tmp_path, name):
    source = layers.kit_folder() / layers.LAYER_TABLE
    tree = ElementTree.parse(source)
    root = tree.getroot()
    for parent in root.iter():
        for properties in list(parent.findall("properties")):
            if properties.findtext("name") == name:
                parent.remove(properties)
    path = tmp_path / "pdk" / layers.KIT / layers.LAYER_TABLE
    path.parent.mkdir(parents=True)
    tree.write(path)
    return tmp_path / "pdk"


def test_layer_table_without_a_layer_fails(tmp_path, capsys):
    root = layer_table_without(tmp_path, "Metal3.drawing")
    with pytest.raises(CheckError, match="has no layer Metal3.drawing"):
        rules.layer_table(root)
    assert rules.main(["--pdk-root", str(root), "--build", str(tmp_path), "case"]) != 0
    assert "has no layer Metal3.drawing" in capsys.readouterr().err


def test_layer_table_without_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CheckError, match="PDK_ROOT is not set"):
        rules.layer_table()
    assert rules.main(["--build", str(tmp_path), "case"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_garbled_layer_table_fails(tmp_path, capsys):
    path = tmp_path / "pdk" / layers.KIT / layers.LAYER_TABLE
    path.parent.mkdir(parents=True)
    path.write_text("<layer-properties><properties><name>Metal1")
    assert rules.main(["--pdk-root", str(tmp_path / "pdk"), "--build", str(tmp_path), "case"]) != 0
    assert "cannot be read" in capsys.readouterr().err


# COMMAND

def build_folder(tmp_path, *drawings):
    (tmp_path / "gds").mkdir()
    for drawing in drawings:
        drawing.write(tmp_path / "gds")
    return tmp_path


def named(drawing, name):
    drawing.cell.name = name
    return drawing


def test_command_passes_cells_within_the_rules(tmp_path, capsys):
    near = Drawing("near")
    tie(near)
    n_plus(near, 1000, 19990)
    folder = build_folder(tmp_path, near, named(lines("Metal1", 310, 221, 1010), "spaced"))
    assert rules.main(["--build", str(folder), "near", "spaced"]) == 0
    out = capsys.readouterr().out
    assert "19.990" in out and "0.221" in out and "rules: 2 cells, 0 of 12 rows failed" in out


@pytest.mark.parametrize("broken,rows", [("far", 12), ("close", 12), ("absent", 7)])
def test_command_fails_on_any_broken_cell(tmp_path, capsys, broken, rows):
    far = Drawing("far")
    tie(far)
    n_plus(far, 1000, 20010)
    near = Drawing("near")
    tie(near)
    n_plus(near, 1000, 5000)
    folder = build_folder(tmp_path, far, near, named(lines("Metal1", 310, 219, 1010), "close"))
    assert rules.main(["--build", str(folder), "near", broken]) == 1
    assert f"rules: 2 cells, 1 of {rows} rows failed" in capsys.readouterr().out
