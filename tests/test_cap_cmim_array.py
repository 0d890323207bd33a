import klayout.db as db
import pytest

from locwell import build, spice, tech
from locwell.magic import LayoutError
from locwell.primitives import catalog
from locwell.primitives.cap_cmim_array import CapCmimArray


def boxes(cell, layer):
    return sorted((b for b in cell.boxes if b.layer == layer), key=lambda b: (b.x1, b.y1))


# PARAMETERS

@pytest.mark.parametrize("width,length,ok,message", [
    (1140, 1145, True, ""), (1135, 2000, False, "MIM.a"), (2000, 1135, False, "MIM.a"),
    (1140, 1140, False, "MIM.f"),
    (75000, 75000, True, ""), (75000, 75005, False, "MIM.g"),
])
def test_unit_size_rules(width, length, ok, message):
    array = CapCmimArray(width, length, 2, 2)
    if ok:
        array.check()
    else:
        with pytest.raises(LayoutError, match=message):
            array.check()


@pytest.mark.parametrize("width,length,rows,columns,ok", [
    (1640, 1640, 1, 1, True), (1635, 2000, 1, 1, False), (2000, 1635, 1, 1, False),
    (1140, 1145, 2, 2, True), (1140, 1145, 1, 2, False),
])
def test_topmetal1_plate_width(width, length, rows, columns, ok):
    array = CapCmimArray(width, length, rows, columns)
    if ok:
        array.check()
    else:
        with pytest.raises(LayoutError, match="TM1.a"):
            array.check()


@pytest.mark.parametrize("space,ok", [(600, True), (595, False)])
def test_unit_space(space, ok):
    array = CapCmimArray(5000, 5000, 2, 2, space=space)
    if ok:
        array.check()
    else:
        with pytest.raises(LayoutError, match="MIM.b"):
            array.check()


@pytest.mark.parametrize("rows,columns", [(0, 2), (2, 0), (-1, 1), (1.0, 1)])
def test_bad_grid(rows, columns):
    with pytest.raises(LayoutError, match="count"):
        CapCmimArray(5000, 5000, rows, columns).check()


@pytest.mark.parametrize("width", [5002, 5000.0])
def test_size_off_grid(width):
    with pytest.raises(LayoutError, match="grid|whole number"):
        CapCmimArray(width, 5000, 1, 1).check()


# DRAWN RULE VALUES

def test_metal5_encloses_every_unit():
    cell = CapCmimArray(5000, 6000, 2, 3).draw()
    plate = boxes(cell, "m5")[0]
    units = boxes(cell, "mimcap")
    assert len(units) == 6
    margin = tech.rule("mim_metal5_enclose")
    assert min(u.x1 for u in units) - plate.x1 == margin
    assert plate.x2 - max(u.x2 for u in units) == margin
    assert plate.y2 - max(u.y2 for u in units) == margin
    assert min(u.y1 for u in units) - plate.y1 > margin


def test_units_keep_their_space_and_carry_their_contact():
    cell = CapCmimArray(5000, 6000, 2, 2, space=700).draw()
    units = boxes(cell, "mimcap")
    assert units[1].y1 - units[0].y2 == 700
    assert units[2].x1 - units[0].x2 == 700
    contacts = boxes(cell, "mimcc")
    assert [(c.x1, c.y1, c.x2, c.y2) for c in contacts] == [(u.x1, u.y1, u.x2, u.y2) for u in units]


def test_ports_top_plate_first():
    cell = CapCmimArray(5000, 5000, 1, 2).draw()
    assert cell.ports() == ["PLUS", "MINUS"]
    layers = {lab.text: lab.layer for lab in cell.labels}
    assert layers == {"PLUS": "m6", "MINUS": "m5"}


def test_drawn_units_read_back_from_the_gds(tmp_path):
    gds = CapCmimArray(6000, 7000, 1, 2).draw().build(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    mim = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(36, 0))).merged()
    assert sorted((p.bbox().width(), p.bbox().height()) for p in mim.each()) == [(6000, 7000)] * 2


# VALUE

def test_nominal_value_by_hand():
    # 1.5 fF/um2 and 0.04 fF/um of edge, four 10 um units
    assert CapCmimArray(10000, 10000, 2, 2).nominal_ff() == pytest.approx(4 * (150 + 1.6))


@pytest.mark.parametrize("array", catalog.CAP_CMIM_ARRAYS, ids=lambda a: a.name)
def test_simulated_capacitance_matches_the_hand_value(array, tmp_path):
    deck = "\n".join([
        f"{array.name} at 1 MHz",
        spice.model_lines(),
        build.schematic(array),
        f"X1 plus 0 {array.name}",
        "V1 plus 0 dc 0 ac 1",
        ".control", "ac lin 1 1meg 1meg", "let cff = imag(-i(v1)) / (2 * pi * 1e6) * 1e15", "print cff",
        ".endc", ".end", "",
    ])
    assert spice.run(deck, tmp_path, ["cff"])["cff"] == pytest.approx(array.nominal_ff(), rel=0.02)
