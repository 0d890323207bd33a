import pytest

from locwell import build, tech
from locwell.magic import LayoutError
from locwell.primitives.rf_transistor import RfTransistor, check_finger


def boxes(cell, layer):
    return sorted((b for b in cell.boxes if b.layer == layer), key=lambda b: (b.x1, b.y1))


# PARAMETERS

@pytest.mark.parametrize("width", [290, 300, 305, 1000])
def test_finger_widths_that_draw(width):
    check_finger(width)


@pytest.mark.parametrize("width", [295, 155, 0, -300, 2000.0])
def test_finger_widths_that_fail(width):
    with pytest.raises(LayoutError):
        check_finger(width)


def test_finger_just_under_the_metal1_area_fails():
    RfTransistor("n", 420, 2).check()
    with pytest.raises(LayoutError, match="too narrow"):
        RfTransistor("n", 415, 2).check()


@pytest.mark.parametrize("field,value,ok,message", [
    ("length", 130, True, ""), ("length", 120, False, "Gat.a1"),
    ("length", 135, False, "Gat.a1"), ("length", 140, True, ""),
    ("bus", 300, True, ""), ("bus", 290, False, "bus width"),
    ("bus", 305, False, "bus width"), ("bus", 310, True, ""),
])
def test_gate_length_and_bus_width(field, value, ok, message):
    device = RfTransistor("n", 1000, 2, **{field: value})
    if ok:
        device.check()
    else:
        with pytest.raises(LayoutError, match=message):
            device.check()


@pytest.mark.parametrize("fingers", [0, -1, 2.0])
def test_bad_finger_count(fingers):
    with pytest.raises(LayoutError, match="finger count"):
        RfTransistor("n", 1000, fingers).check()


def test_bad_polarity():
    with pytest.raises(LayoutError, match="polarity"):
        RfTransistor("x", 1000, 2).check()


@pytest.mark.parametrize("roles", [["S", "D", "S"], ["S", "D", "S", "X", "S"], []])
def test_column_roles_must_fit_the_grid(roles):
    with pytest.raises(LayoutError, match="column roles"):
        RfTransistor("n", 1000, 4).draw_grid("grid", roles)


def test_bad_device_writes_nothing(tmp_path):
    with pytest.raises(LayoutError):
        RfTransistor("n", 295, 2).draw().build(tmp_path)
    assert not (tmp_path / "gds").exists()


# NAMES AND PORTS

def test_names():
    assert RfTransistor("n", 2000, 8).name == "rf_nmos_w2_nf8"
    assert RfTransistor("p", 500, 4).name == "rf_pmos_w0p5_nf4"


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ports_in_label_order(polarity):
    device = RfTransistor(polarity, 1000, 4, dummies=True)
    assert device.draw().ports() == device.ports == ["D", "G", "S", "B"]


def test_no_bulk_port_without_tap():
    assert RfTransistor("n", 1000, 4, tap=False).draw().ports() == ["D", "G", "S"]


# DRAWN RULE VALUES

def test_contact_to_gate_and_active_enclosure():
    cell = RfTransistor("n", 1000, 2).draw()
    gate = [b for b in boxes(cell, "poly") if b.x2 - b.x1 == 130][0]
    contacts = boxes(cell, "ndc")
    active = boxes(cell, "ndiff")[0]
    assert gate.x1 - contacts[0].x2 == tech.rule("diffcont_space_gate")
    assert contacts[1].x1 - (gate.x1 + 130) == tech.rule("diffcont_space_gate")
    assert contacts[0].x1 - active.x1 == tech.rule("active_enclose_cont")
    assert contacts[0].y1 - active.y1 == tech.rule("active_enclose_cont")
    assert len(contacts) == 3


def test_poly_endcap_and_gate_contact_clearance():
    cell = RfTransistor("n", 1000, 2).draw()
    active = boxes(cell, "ndiff")[0]
    bars = [b for b in boxes(cell, "poly") if b.x2 - b.x1 > 130]
    assert active.y1 - max(b.y2 for b in bars if b.y2 < 0) == tech.rule("poly_endcap")
    gate_contacts = boxes(cell, "pc")
    assert min(abs(b.y2 - active.y1) for b in gate_contacts) >= tech.rule("polycont_space_active")


def test_metal1_columns_keep_their_spacing():
    cell = RfTransistor("n", 1000, 4, length=130).draw()
    columns = [b for b in boxes(cell, "m1") if b.y1 >= 20 and b.y2 <= 980 and b.x2 - b.x1 <= 240]
    assert len({(b.x1 + b.x2) // 2 for b in columns}) == 5
    for left in columns:
        for right in columns:
            facing = right.x1 >= left.x2 and left.y1 < right.y2 and right.y1 < left.y2
            if facing:
                assert right.x1 - left.x2 >= tech.rule("m1_space")


def test_source_and_drain_face_on_metal1_alone_along_the_finger():
    cell = RfTransistor("n", 2000, 4).draw()
    middle = (800, 1200)
    over_finger = [b for b in boxes(cell, "m2") if b.y1 < middle[1] and b.y2 > middle[0] and b.x2 - b.x1 == 240]
    assert over_finger == []
    assert all(b.y2 <= 730 or b.y1 >= 1270 for b in boxes(cell, "via1") if b.x2 - b.x1 == 200)


def test_pmos_well_and_tap():
    cell = RfTransistor("p", 1000, 4).draw()
    tap = boxes(cell, "ntap")[0]
    well = boxes(cell, "nwell")[0]
    diff = boxes(cell, "pdiff")[0]
    assert tap.y2 - tap.y1 == tech.rule("ntap_width")
    assert diff.x1 - well.x1 >= tech.rule("nwell_enclose_pdiff")
    assert well.y2 - diff.y2 >= tech.rule("nwell_enclose_pdiff")
    assert tap.y1 - well.y1 >= tech.rule("nwell_enclose_ntap")


def test_every_finger_is_contacted_at_the_source_side_alone():
    cell = RfTransistor("n", 1000, 6).draw()
    fingers = [b for b in boxes(cell, "poly") if b.x2 - b.x1 == 130 and b.y1 < 0 < 1000 < b.y2]
    bars = boxes(cell, "pc")
    assert len(fingers) == 6
    for finger in fingers:
        touching = [b for b in bars if b.x1 <= finger.x1 and b.x2 >= finger.x2]
        assert [b.y1 > 0 for b in touching] == [False]
        assert finger.y2 == 1000 + tech.rule("poly_endcap")


def test_no_gate_metal_lies_between_the_fingers_and_the_drain_bus():
    cell = RfTransistor("n", 2000, 8).draw()
    drain = next(label for label in cell.labels if label.text == "D")
    gate_metal = [b for b in boxes(cell, "m1") if b.x2 - b.x1 > 240 and b.y1 > 2000]
    assert gate_metal == []
    assert drain.y1 > 2000


def test_a_column_tied_to_the_gate_keeps_the_upper_bar():
    cell = RfTransistor("n", 1000, 2).draw_grid("tied", ["S", "G", "S"])
    fingers = [b for b in boxes(cell, "poly") if b.x2 - b.x1 == 130 and b.y1 < 0 < 1000 < b.y2]
    bars = boxes(cell, "pc")
    for finger in fingers:
        touching = [b for b in bars if b.x1 <= finger.x1 and b.x2 >= finger.x2]
        assert sorted(b.y1 > 0 for b in touching) == [False, True]


def test_metal_endcaps_over_contact_and_via_columns():
    cell = RfTransistor("n", 1000, 2).draw()
    contact = boxes(cell, "ndc")[0]
    via = boxes(cell, "via1")[0]
    column = [b for b in boxes(cell, "m1") if b.x1 == contact.x1 and b.x2 == contact.x2][0]
    assert contact.y1 - column.y1 == tech.rule("m1_endcap_cont")
    assert column.y2 - contact.y2 == tech.rule("m1_endcap_cont")
    pad = [b for b in boxes(cell, "m1") if b.x1 < via.x1 and b.x2 > via.x2 and b.y1 <= via.y1 < b.y2][0]
    assert via.y1 - pad.y1 == tech.rule("via1_endcap")
    assert pad.y2 - via.y2 == tech.rule("via1_endcap")
    assert via.x2 - via.x1 == tech.rule("via1_drawn")


def test_dummy_pad_keeps_metal1_space_to_the_gate_bar():
    cell = RfTransistor("n", 2000, 8, dummies=True).draw()
    metal = boxes(cell, "m1")
    bar = [b for b in metal if b.x2 - b.x1 > 3000 and b.y2 < 0][0]
    pads = [b for b in metal if b.x2 - b.x1 == 300]
    assert len(pads) == 2
    assert min(bar.y1 - pad.y2 for pad in pads) == tech.rule("m1_space")


# EXTRACTED FORM

def test_extracted_form_is_one_finger_with_half_of_each_shared_diffusion():
    # 0.38 um of diffusion between two gates, half to each finger: 2 um x 0.19 um and 2 um + 2 x 0.19 um
    text = build.schematic(RfTransistor("n", 2000, 8), extracted=True)
    assert "w=2u l=0.13u ng=1 m=8 as=0.38p ad=0.38p ps=2.38u pd=2.38u pre_layout=0" in text


def test_schematic_form_keeps_one_device_of_every_finger():
    text = build.schematic(RfTransistor("n", 2000, 8))
    assert "w=16u l=0.13u ng=8\n" in text and "pre_layout" not in text

