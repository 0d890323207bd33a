import klayout.db as db
import pytest

from locwell import build, tech
from locwell.primitives.rppd_array import RppdArray
from locwell.primitives.rsil_array import RsilArray
from tests.resistors import measured_ohms

RES = (24, 0)     # the kit's RES layer, which marks an rsil body


# CELL

def test_name_and_ports_say_what_the_cell_is():
    array = RsilArray(1000, 10000, 2)
    assert array.name == "rsil_w1_l10_s2"
    assert array.ports == ["PLUS", "MINUS", "VSS"]
    assert array != RppdArray(1000, 10000, 2)


def test_contacts_keep_the_rppd_distance_over_rsil_b():
    assert RsilArray.cont_from_body == RppdArray.cont_from_body >= tech.rule("rsil_cont")


def test_schematic_uses_the_kit_rsil_for_every_unit_and_dummy():
    text = build.schematic(RsilArray(1000, 10000, 2))
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 4
    assert all(" rsil w=1u l=10u" in line for line in devices)


# VALUE

def test_nominal_value_by_hand():
    # 7 ohm/sq over 10 squares and 4.5 ohm um at each end of a 1 um unit, two units in series
    assert RsilArray(1000, 10000, 2).nominal_ohms() == pytest.approx(2 * (70 + 9))
    assert RsilArray(500, 2000, 1).nominal_ohms() == pytest.approx(28 + 18)


def test_drawn_bodies_read_back_from_the_gds(tmp_path):
    array = RsilArray(1000, 10000, 2)
    gds = array.draw().build(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    bodies = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*RES))).merged()
    assert sorted((p.bbox().width(), p.bbox().height()) for p in bodies.each()) == [(1000, 10000)] * 4
    # Magic writes EXTBlock round an rsil body itself, inside the block that the array draws round every poly
    assert db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0))).merged().count() == 1


def test_resistance_rises_hot_by_the_sheet_coefficient(tmp_path):
    # The model card's 3100 ppm/K from 27 C to 85 C gives 1.18, where rppd's 170 ppm/K would give 1.01.
    array = RsilArray(1000, 10000, 2)
    ratio = measured_ohms(array, tmp_path / "hot", 85) / measured_ohms(array, tmp_path / "room", 27)
    assert ratio == pytest.approx(1 + 3100e-6 * 58, rel=0.02)
