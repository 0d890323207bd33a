import pytest

from locwell import build, tech
from locwell.magic import LayoutError
from locwell.primitives import catalog
from locwell.primitives.diff_pair import DiffPair

ONE_ROW = DiffPair("n", 2000, 500, ("ABBA",))
TWO_ROWS = DiffPair("n", 2000, 500, ("ABBA", "BAAB"))


def shapes(cell, layers):
    return sorted((b.layer, b.x1, b.y1, b.x2, b.y2) for b in cell.boxes if b.layer in layers)


def turned(cell, layers, mirror_x, mirror_y):
    """The shapes on layers reflected through the middle of the cell in x, in y or both (a half turn)."""
    x1, y1, x2, y2 = cell.bbox()
    out = []
    for layer, a, b, c, d in shapes(cell, layers):
        if mirror_x:
            a, c = x1 + x2 - c, x1 + x2 - a
        if mirror_y:
            b, d = y1 + y2 - d, y1 + y2 - b
        out.append((layer, a, b, c, d))
    return sorted(out)


# PARAMETERS

@pytest.mark.parametrize("rows,message", [
    (("ABBB",), "different unit counts"), (("ABBA", "BA"), "differ in length"), (("ABCA",), "patterns of A and B"),
    ((), "patterns of A and B"),
])
def test_unit_patterns_the_pair_cannot_draw(rows, message):
    with pytest.raises(LayoutError, match=message):
        DiffPair("n", 2000, 500, rows).check()


def test_gate_length_off_the_rule():
    with pytest.raises(LayoutError, match="Gat.a1"):
        DiffPair("n", 2000, 125, ("ABBA",)).check()


@pytest.mark.parametrize("pair,name,supply", [
    (catalog.PAIRS[0], "pair_nmos_w2_l0p5_abba", "VSS"),
    (catalog.PAIRS[1], "pair_pmos_w2_l0p5_abbaabba", "VDD"),
    (catalog.PAIRS[2], "pair_nmos_w2_l0p5_abba_baab", "VSS"),
])
def test_catalog_pairs_name_their_rows_and_supply(pair, name, supply):
    assert pair.name == name
    assert pair.ports == ["DA", "DB", "GA", "GB", "S", supply]


def test_units_abut_at_their_sources_with_a_dummy_at_each_end():
    assert ONE_ROW.columns("ABBA") == ["S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"]


# SCHEMATIC

def test_schematic_gives_each_device_two_fingers_a_unit_and_a_dummy_at_each_row_end():
    text = build.schematic(TWO_ROWS)
    assert ".subckt pair_nmos_w2_l0p5_abba_baab DA DB GA GB S VSS" in text
    assert "XA DA GA S VSS sg13_lv_nmos w=16u l=0.5u ng=8" in text
    assert "XB DB GB S VSS sg13_lv_nmos w=16u l=0.5u ng=8" in text
    assert text.count("S VSS S VSS sg13_lv_nmos w=2u l=0.5u ng=1") == 4


# DRAWN

def test_each_unit_has_one_gate_contact_on_the_side_away_from_its_drain():
    cell = ONE_ROW.draw()
    width = ONE_ROW.width
    contacts = [b for b in cell.boxes if b.layer == "pc"]
    above = [b for b in contacts if b.y1 > width]
    below = [b for b in contacts if b.y2 < 0]
    assert len(above) == 2 and len(below) == 2 + 2    # two B units above, two A units and two dummies below
    drains = {b.x1 + b.x2 for b in cell.boxes if b.layer == "via1" and b.y1 > width // 2 and b.y2 <= width}
    assert {b.x1 + b.x2 for b in below} & drains      # A's contacts sit under A's own drain columns


def test_one_row_pair_is_its_own_mirror_image():
    cell = ONE_ROW.draw()
    layers = tech.LAYERS
    assert turned(cell, layers, True, False) == shapes(cell, layers)


def test_two_row_pair_turned_half_way_wires_each_drain_and_gate_as_the_other():
    cell = TWO_ROWS.draw()
    layers = tech.LAYERS
    assert turned(cell, layers, True, True) == shapes(cell, layers)


def test_drain_and_gate_buses_are_equally_long():
    for pair in (ONE_ROW, TWO_ROWS):
        cell = pair.draw()
        labels = {lab.text: lab for lab in cell.labels}
        lengths = {net: labels[net].x2 - labels[net].x1 for net in ("DA", "DB", "GA", "GB")}
        assert len(set(lengths.values())) == 1


@pytest.mark.parametrize("pair", [ONE_ROW, TWO_ROWS], ids=["one_row", "two_rows"])
def test_buses_side_by_side_keep_the_wide_line_spacing(pair):
    # Every bus is 0.4 um wide and runs the row's length, so M2.e holds between any two that face each other. A
    # two-row pair draws a bus again where it runs on to its strap, so the buses are counted by their heights.
    buses = sorted({(b.y1, b.y2) for b in pair.draw().boxes if b.layer == "m2" and b.x2 - b.x1 > 1000})
    gaps = [upper[0] - lower[1] for lower, upper in zip(buses, buses[1:]) if upper[0] >= lower[1]]
    assert len(buses) == 4 * len(pair.rows)
    assert min(gaps) == tech.rule("m2_space_wide") == 240
