import klayout.db as db
import pytest

from locwell import tech
from locwell.magic import LayoutError
from locwell.primitives.guard_ring import GuardRing, ring_sides
from locwell.primitives.rf_transistor import RfTransistor


def region(cell, layer):
    merged = db.Region()
    for b in cell.boxes:
        if b.layer == layer:
            merged.insert(db.Box(b.x1, b.y1, b.x2, b.y2))
    return merged.merged()


@pytest.mark.parametrize("clearance,ok", [(390, True), (385, False), (392, False), (600, True)])
def test_clearance(clearance, ok):
    ring = GuardRing(RfTransistor("n", 1000, 4), clearance=clearance)
    if ok:
        ring.check()
    else:
        with pytest.raises(LayoutError):
            ring.check()


def test_sides_must_nest():
    with pytest.raises(LayoutError, match="not nested"):
        ring_sides((0, 0, 100, 100), (10, -10, 110, 110))


@pytest.mark.parametrize("polarity,tap,supply", [("n", "ptap", "VSS"), ("p", "ntap", "VDD")])
def test_ring_is_one_closed_loop_around_the_device(polarity, tap, supply):
    ring = GuardRing(RfTransistor(polarity, 1000, 4))
    cell = ring.draw()
    loop = region(cell, tap)
    assert loop.count() == 1
    polygon = next(iter(loop.each()))
    assert polygon.holes() == 1
    hole = db.Region(db.Polygon(list(polygon.each_point_hull()))) - loop
    diff = region(cell, polarity + "diff")
    assert (diff - hole).is_empty()
    metal = region(cell, "m1").interacting(loop)
    assert metal.count() == 1
    assert cell.ports() == ["D", "G", "S", supply]


def test_ntap_ring_width_and_well():
    cell = GuardRing(RfTransistor("p", 2000, 8, dummies=True)).draw()
    loop = region(cell, "ntap")
    outer = loop.bbox()
    hole_box = (db.Region(outer) - loop).bbox()
    assert hole_box.left - outer.left == tech.rule("ntap_width")
    well = region(cell, "nwell").bbox()
    assert outer.left - well.left == tech.rule("nwell_enclose_ntap")


def test_ring_drops_the_bulk_strip():
    cell = GuardRing(RfTransistor("n", 1000, 4)).draw()
    assert "B" not in cell.ports()
