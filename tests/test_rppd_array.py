import klayout.db as db
import pytest

from locwell import tech
from locwell.magic import LayoutError
from locwell.primitives import catalog
from locwell.primitives.rppd_array import CONT_FROM_BODY, RppdArray
from locwell.primitives.rsil_array import RsilArray
from tests.resistors import measured_ohms


def boxes(cell, layer):
    return sorted((b for b in cell.boxes if b.layer == layer), key=lambda b: (b.x1, b.y1))


# PARAMETERS

@pytest.mark.parametrize("kind,field,value,ok,message", [
    (RppdArray, "width", 500, True, ""), (RppdArray, "width", 495, False, "Rppd.a"),
    (RppdArray, "length", 500, True, ""), (RppdArray, "length", 495, False, "Rppd.e"),
    (RppdArray, "gap", 180, True, ""), (RppdArray, "gap", 175, False, "Gat.b"),
    (RsilArray, "width", 500, True, ""), (RsilArray, "width", 495, False, "Rsil.a"),
    (RsilArray, "length", 500, True, ""), (RsilArray, "length", 495, False, "Rsil.f"),
])
def test_rule_values_of_the_rppd_and_rsil_arrays(kind, field, value, ok, message):
    array = kind(**(dict(width=1000, length=2000, units=2) | {field: value}))
    if ok:
        array.check()
    else:
        with pytest.raises(LayoutError, match=message):
            array.check()


@pytest.mark.parametrize("length", [5002, 5001, 4999])
def test_length_off_grid(length):
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        RppdArray(1000, length, 2).check()


@pytest.mark.parametrize("units", [0, -1, 2.0, True])
def test_bad_unit_count(units):
    with pytest.raises(LayoutError, match="unit count"):
        RppdArray(1000, 2000, units).check()


def test_bad_connection():
    with pytest.raises(LayoutError, match="connection"):
        RppdArray(1000, 2000, 2, "star").check()


def test_float_width():
    with pytest.raises(LayoutError, match="whole number"):
        RppdArray(1000.0, 2000, 2).check()


# CONNECTIONS

def test_series_chain_runs_from_plus_to_minus():
    assert RppdArray(1000, 2000, 3).nodes() == [("PLUS", "n1"), ("n1", "n2"), ("n2", "MINUS")]


def test_parallel_units_share_both_ports():
    assert RppdArray(1000, 2000, 3, "parallel").nodes() == [("PLUS", "MINUS")] * 3


@pytest.mark.parametrize("units", [1, 2, 3])
def test_series_ports_on_the_free_heads(units):
    cell = RppdArray(1000, 2000, units).draw()
    labels = {lab.text: lab for lab in cell.labels}
    assert labels["PLUS"].y1 < 0
    assert (labels["MINUS"].y1 > 0) == (units % 2 == 1)
    assert cell.ports() == ["PLUS", "MINUS", "VSS"]


# DRAWN RULE VALUES

def test_contacts_sit_exactly_at_the_salblock_distance():
    cell = RppdArray(1000, 2000, 2).draw()
    for body in boxes(cell, "rppd"):
        contacts = [b for b in boxes(cell, "pc") if b.x1 > body.x1 and b.x2 < body.x2]
        assert sorted(b.y1 for b in contacts) == [-CONT_FROM_BODY - 160, body.y2 + CONT_FROM_BODY]
    assert CONT_FROM_BODY == tech.rule("rppd_salblock_cont")


def test_extblock_encloses_every_poly_and_keeps_clear_of_the_tie():
    cell = RppdArray(1000, 2000, 2).draw()
    block = cell.gds_boxes[0]
    poly = cell.bbox(["poly", "rppd"])
    enclose = tech.rule("rppd_extblock_enclose")
    assert (block.x1, block.y1, block.x2, block.y2) == (poly[0] - enclose, poly[1] - enclose,
                                                        poly[2] + enclose, poly[3] + enclose)
    tap = boxes(cell, "ptap")[0]
    # Magic grows the tap's pSD 30 nm past its active area
    assert block.y1 - tap.y2 - 30 >= tech.rule("extblock_space_psd")


def test_dummies_are_tied_to_the_substrate_strip():
    array = RppdArray(1000, 2000, 2)
    cell = array.draw()
    tie = [b for b in boxes(cell, "m1") if b.x2 - b.x1 > 3 * array.pitch][0]
    straps = [b for b in boxes(cell, "m1") if b.y1 == tie.y1 and b.y2 > 2000]
    assert sorted(b.x1 for b in straps) == [20, 3 * array.pitch + 20]


# VALUE

def test_nominal_value_by_hand():
    # 260 ohm/sq over 3 squares and 35 ohm um at each end of a 2 um unit, two units in parallel
    assert RppdArray(2000, 6000, 2, "parallel").nominal_ohms() == pytest.approx((780 + 35) / 2)
    assert RppdArray(1000, 19000, 2).nominal_ohms() == pytest.approx(2 * (4940 + 70))


def test_drawn_bodies_read_back_from_the_gds(tmp_path):
    array = RppdArray(1000, 19000, 2)
    gds = array.draw().build(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    bodies = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(128, 0))).merged()
    sizes = sorted((p.bbox().width(), p.bbox().height()) for p in bodies.each())
    assert sizes == [(1000, 19000)] * 4
    assert db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0))).count() == 1


@pytest.mark.parametrize("array", catalog.RPPD_ARRAYS + catalog.RSIL_ARRAYS, ids=lambda a: a.name)
def test_simulated_resistance_within_5_percent_of_the_hand_value(array, tmp_path):
    assert measured_ohms(array, tmp_path) == pytest.approx(array.nominal_ohms(), rel=0.05)
