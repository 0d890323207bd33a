import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from locwell import build, decap_post, spice, tech
from locwell.lna import benches
from locwell.lna.figures import FigureError
from locwell.magic import ROOT, LayoutError, pdk_root
from locwell.primitives import catalog
from locwell.primitives.decap import BUS_GAP, EXT_ENC, FIELD, MAX_FINGER, TAP_GAP, WIDE_SPACE, Decap

MODELS = pdk_root() / tech.KIT / "libs.tech" / "ngspice" / "models"
EPS0 = 8.8541878128e-12
LU_B = 20000          # N+ active to a substrate tie, nm
BENCHES = ["decap_2p", "decap_10p", "decap_lna"]


def small(**changes):
    return Decap(**(dict(width=10000, length=1000, fingers=4, rows=2, resistor_width=8000, resistor_length=1200,
                         resistors=2) | changes))


def boxes(cell, layer):
    return sorted((b for b in cell.boxes if b.layer == layer), key=lambda b: (b.y1, b.x1))


def touching(a, b):
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


def groups(shapes):
    """The shapes of one layer joined into the groups that touch or overlap."""
    found = []
    for shape in shapes:
        joined = [group for group in found if any(touching(shape, other) for other in group)]
        for group in joined:
            found.remove(group)
        found.append([shape] + [other for group in joined for other in group])
    return found


def gap(a, b):
    return max(a.x1 - b.x2, b.x1 - a.x2, a.y1 - b.y2, b.y1 - a.y2)


def bench_cell(bench):
    """The catalog cell that a decap deck holds, from its Xdut line."""
    name = re.search(r"^Xdut vdd 0 (\S+)", (ROOT / "benches" / f"{bench}.sp").read_text(), re.MULTILINE).group(1)
    return next(cell for cell in catalog.DECAPS if cell.name == name)


# PARAMETERS

@pytest.mark.parametrize("changes,ok,message", [
    (dict(length=130), True, ""), (dict(length=120), False, "Gat.a1"), (dict(length=135), False, "Gat.a1"),
    (dict(width=295), False, "too narrow"),
    (dict(width=MAX_FINGER), True, ""), (dict(width=MAX_FINGER + 5), False, "LU.b"),
    (dict(resistor_width=500), True, ""), (dict(resistor_width=495), False, "Rppd.a"),
    (dict(resistor_length=500), True, ""), (dict(resistor_length=495), False, "Rppd.e"),
    (dict(bus=710), True, ""), (dict(bus=705), False, "too low for its vias"),
    (dict(fingers=2), True, ""), (dict(fingers=3), False, "must be even"),
], ids=lambda value: str(value))
def test_rule_values(changes, ok, message):
    cell = small(**changes)
    if ok:
        cell.check()
    else:
        with pytest.raises(LayoutError, match=message):
            cell.check()


# Two bodies of 1.2 um and their three pads need 3.82 um. Three bodies of 0.5 um end on a VDD pad, whose island and
# the gate's Metal2 above it need 0.645 um over the poly's 3.48 um.
@pytest.mark.parametrize("resistors,length,column", [(2, 1200, 3820), (3, 500, 4125), (9, 500, 10485)])
@pytest.mark.parametrize("extra,ok", [(0, True), (-5, False)])
def test_resistor_column_must_fit_its_gate_bus(resistors, length, column, extra, ok):
    cell = small(resistors=resistors, resistor_length=length, width=column - 640 + extra)
    assert cell.column_height() == column
    if ok:
        cell.check()
    else:
        with pytest.raises(LayoutError, match="over the row's gate bus"):
            cell.check()


@pytest.mark.parametrize("field", ["fingers", "rows", "resistors"])
@pytest.mark.parametrize("value", [0, -1, 2.0, True])
def test_bad_counts(field, value):
    with pytest.raises(LayoutError, match="count"):
        small(**{field: value}).check()


@pytest.mark.parametrize("field,value", [("width", 10002), ("resistor_length", 1201), ("width", 10000.0),
                                         ("bus", 3001)])
def test_sizes_off_the_grid(field, value):
    with pytest.raises(LayoutError, match="grid|whole number"):
        small(**{field: value}).check()


def test_bad_cell_writes_nothing(tmp_path):
    with pytest.raises(LayoutError):
        small(width=295).draw().build(tmp_path)
    assert not (tmp_path / "gds").exists()


# NAMES AND PORTS

def test_name_gives_the_size_and_the_resistors():
    assert Decap(5000, 1000, 40, 4, 8000, 1200, 3).name == "decap_w5_l1_nf40_r4_rppd_w8_l1p2_p3"
    assert small(length=500, resistor_length=650).name == "decap_w10_l0p5_nf4_r2_rppd_w8_l0p65_p2"


def test_ports_on_the_buses_in_label_order():
    cell = small()
    drawn = cell.draw()
    right, top = cell.extent()
    assert drawn.ports() == cell.ports == ["VDD", "VSS"]
    labels = {lab.text: (lab.layer, lab.x1, lab.y1, lab.x2, lab.y2) for lab in drawn.labels}
    assert labels["VDD"] == ("m2", 0, top - cell.bus, right, top)
    assert labels["VSS"] == ("m2", 0, 0, right, cell.bus)


def test_three_sizes():
    assert len({cell.name for cell in catalog.DECAPS}) == 3
    assert [bench_cell(bench) for bench in BENCHES] == catalog.DECAPS


def test_lna_array_fits_its_band():
    width, _ = catalog.DECAPS[-1].extent()
    assert 115000 <= width <= 125000


# DRAWN GEOMETRY

@pytest.mark.parametrize("cell", [small(), small(rows=1, fingers=2), small(resistors=3, resistor_length=500)]
                         + catalog.DECAPS, ids=lambda c: c.name)
def test_every_shape_lies_in_the_cell_rectangle(cell):
    drawn = cell.draw()
    right, top = cell.extent()
    assert drawn.bbox() == (0, 0, right, top)
    for box in drawn.gds_boxes:
        assert 0 <= box.x1 and 0 <= box.y1 and box.x2 <= right and box.y2 <= top


@pytest.mark.parametrize("layer", ["m2", "m3", "m4"])
def test_buses_run_the_full_width_on_metal2_to_metal4(layer):
    cell = small()
    right, top = cell.extent()
    drawn = {(b.x1, b.y1, b.x2, b.y2) for b in boxes(cell.draw(), layer)}
    assert (0, 0, right, cell.bus) in drawn
    assert (0, top - cell.bus, right, top) in drawn


def test_width_and_height_follow_from_the_parameters():
    base = small()
    width, height = base.extent()
    assert small(fingers=6).extent() == (width + 2 * base.pitch, height)
    assert small(rows=3).extent() == (width, height + base.row_pitch)
    assert small(resistor_width=8200).extent() == (width + 200, height)
    assert small(resistor_length=1300, resistors=1).extent() == (width, height)
    assert small(bus=4000).extent() == (width, height + 2000)
    # a row is the finger, the poly bar and its endcap, the gap to the ptap strip, the strip and the Metal2 space
    assert base.row_pitch == 10000 + 480 + 400 + 300 + 240
    assert base.pitch == 1000 + 380
    # the fingers, the resistor width and 3.56 um of ends, fields and edges
    assert width == 4 * 1380 + 8000 + 3560


def test_fingers_and_gate_area():
    cell = small()
    drawn = cell.draw()
    active = boxes(drawn, "ndiff")
    fingers = [b for b in boxes(drawn, "poly") if b.x2 - b.x1 == cell.length and b.y2 - b.y1 > cell.width]
    gates = sum(1 for f in fingers for a in active if f.y1 < a.y1 and f.y2 > a.y2 and a.x1 < f.x1 < a.x2)
    assert len(active) == 2 * cell.rows
    assert gates == cell.fingers * cell.rows
    assert cell.gate_area_um2 == pytest.approx(gates * cell.width * cell.length / 1e6)


@pytest.mark.parametrize("cell", catalog.DECAPS + [small(width=MAX_FINGER)], ids=lambda c: c.name)
def test_every_n_plus_area_lies_well_within_lu_b_of_a_ptap_strip(cell):
    drawn = cell.draw()
    taps = boxes(drawn, "ptap")

    def distance(x, y):
        return min(math.hypot(max(t.x1 - x, 0, x - t.x2), max(t.y1 - y, 0, y - t.y2)) for t in taps)

    # Points 50 nm apart up each N+ area, at both ends and the middle: a row above the first lies between two strips.
    farthest = max(distance(x, y) for area in boxes(drawn, "ndiff") for x in (area.x1, (area.x1 + area.x2) // 2, area.x2)
                   for y in range(area.y1, area.y2 + 1, 50))
    assert farthest == cell.width + TAP_GAP
    assert farthest <= LU_B / 2 + TAP_GAP


@pytest.mark.parametrize("cell", [small(rows=3), small(resistors=3, resistor_length=500)], ids=lambda c: c.name)
def test_resistors_stack_in_one_column_under_extblock_clear_of_the_active_areas(cell):
    drawn = cell.draw()
    bodies = boxes(drawn, "rppd")
    assert len(bodies) == cell.rows * cell.resistors
    assert {(b.x2 - b.x1, b.y2 - b.y1) for b in bodies} == {(cell.resistor_width, cell.resistor_length)}
    blocks = drawn.gds_boxes
    assert len(blocks) == 1
    block = blocks[0]
    poly = [b for b in boxes(drawn, "poly") if b.x1 == bodies[0].x1]
    for box in bodies + poly:
        assert block.x1 + EXT_ENC <= box.x1 and box.x2 <= block.x2 - EXT_ENC
        assert block.y1 + EXT_ENC <= box.y1 and box.y2 <= block.y2 - EXT_ENC
    actives = boxes(drawn, "ndiff") + boxes(drawn, "ptap")
    assert min(gap(block, a) for a in actives) == FIELD
    # the column sits in the middle, under the middle of the VDD bus where Magic puts the port
    right, _ = cell.extent()
    assert block.x1 + block.x2 == right


@pytest.mark.parametrize("cell", [small(), small(resistors=3, resistor_length=500)], ids=lambda c: c.name)
def test_every_contact_in_the_column_lies_200_nm_from_a_body(cell):
    # Rppd.c: every contact under the EXTBlock lies exactly 0.2 um from the body beside it, and pads alternate
    # between the gate at the bottom and VDD.
    drawn = cell.draw()
    bodies = boxes(drawn, "rppd")
    contacts = [b for b in boxes(drawn, "pc") if b.x1 > bodies[0].x1 and b.x2 < bodies[0].x2]
    assert len(contacts) == cell.rows * (cell.resistors + 1)
    for contact in contacts:
        assert min(abs(contact.y1 - b.y2) if contact.y1 >= b.y2 else abs(b.y1 - contact.y2) for b in bodies) == 200
    for row in range(cell.rows):
        _, pads = cell.column(row)
        assert [net for net, *_ in pads] == [("gate", "VDD")[index % 2] for index in range(cell.resistors + 1)]


@pytest.mark.parametrize("cell", [small(), small(resistors=3, resistor_length=500), catalog.DECAPS[-1]],
                         ids=lambda c: c.name)
def test_gate_bus_reaches_every_gate_pad_and_clears_every_vdd_island(cell):
    drawn = cell.draw()
    right, top = cell.extent()
    inner = [b for b in boxes(drawn, "m2") if b.x2 - b.x1 < right]
    tapped = [b for b in inner if any(b.y1 == t.y1 and b.y2 == t.y2 for t in boxes(drawn, "ptap"))]
    pieces = groups([b for b in inner if b not in tapped])
    x1, x2 = cell.body()
    islands = [group for group in pieces if len(group) == 1 and (group[0].x1, group[0].x2) == (x1, x2)]
    buses = [group for group in pieces if group not in islands]
    assert len(buses) == cell.rows
    assert len(islands) == cell.rows * ((cell.resistors + 1) // 2)
    via1 = [b for b in boxes(drawn, "via1") if x1 < b.x1 and b.x2 < x2]
    for row, bus in zip(range(cell.rows), sorted(buses, key=lambda group: min(b.y1 for b in group))):
        _, pads = cell.column(row)
        for net, _, _, y in pads:
            via = next(v for v in via1 if v.y1 <= y < v.y2)
            assert any(touching(via, b) for b in bus) == (net == "gate")
        for island in islands:
            assert all(gap(island[0], b) >= WIDE_SPACE for b in bus)


def test_vdd_islands_rise_to_the_spine():
    cell = small(resistors=3, resistor_length=500)
    drawn = cell.draw()
    x1, x2 = cell.body()
    right, top = cell.extent()
    spine = [b for b in boxes(drawn, "m3") if (b.x1, b.x2) == (x1 - EXT_ENC, x2 + EXT_ENC)]
    assert len(spine) == 1 and spine[0].y2 == top and spine[0].y1 - cell.bus >= BUS_GAP
    islands = [b for b in boxes(drawn, "m2") if (b.x1, b.x2) == (x1, x2)]
    via2 = [b for b in boxes(drawn, "via2") if x1 < b.x1 and b.x2 < x2]
    assert len(via2) == len(islands) == cell.rows * 2
    assert all(any(v.y1 > i.y1 and v.y2 < i.y2 for i in islands) for v in via2)
    assert all(spine[0].x1 <= v.x1 and v.x2 <= spine[0].x2 for v in via2)


def test_spine_named_by_the_array_is_its_drawn_metal3_and_metal4():
    cell = small(resistors=3, resistor_length=500)
    drawn = cell.draw()
    spine = cell.spine()
    for layer in ("m3", "m4"):
        drawn_spine = [b for b in boxes(drawn, layer) if (b.x1, b.x2, b.y2) == (spine.x1, spine.x2, spine.y2)]
        assert len(drawn_spine) == 1 and drawn_spine[0].y1 == spine.y1
    assert spine.y2 == cell.extent()[1]


def test_buses_keep_clear_of_the_rows():
    cell = small()
    drawn = cell.draw()
    right, top = cell.extent()
    rows = [b for b in boxes(drawn, "m2") if b.x2 - b.x1 < right]
    assert min(b.y1 for b in rows) - cell.bus == BUS_GAP
    assert top - cell.bus - max(b.y2 for b in rows) == BUS_GAP


def test_drawn_devices_read_back_from_the_gds(tmp_path):
    cell = small(rows=1, fingers=6, resistors=3, resistor_length=500)
    layout = db.Layout()
    layout.read(str(cell.draw().build(tmp_path)))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()

    gates = (region(5) & region(1)).merged()
    assert sorted((p.bbox().width(), p.bbox().height()) for p in gates.each()) == [(1000, 10000)] * 6
    bodies = region(128)
    assert sorted((p.bbox().width(), p.bbox().height()) for p in bodies.each()) == [(8000, 500)] * 3
    assert region(111).count() == 1


# SCHEMATIC

def test_schematic_lists_each_row_and_its_resistors():
    cell = small(resistors=3)
    lines = build.schematic(cell).splitlines()
    assert lines[1] == f".subckt {cell.name} VDD VSS"
    assert lines[2:-1] == [
        "XR1 VDD g1 VSS rppd w=8u l=1.2u",
        "XR2 VDD g1 VSS rppd w=8u l=1.2u",
        "XR3 VDD g1 VSS rppd w=8u l=1.2u",
        "XM1 VSS g1 VSS VSS sg13_lv_nmos w=40u l=1u ng=4",
        "XR4 VDD g2 VSS rppd w=8u l=1.2u",
        "XR5 VDD g2 VSS rppd w=8u l=1.2u",
        "XR6 VDD g2 VSS rppd w=8u l=1.2u",
        "XM2 VSS g2 VSS VSS sg13_lv_nmos w=40u l=1u ng=4",
    ]
    assert lines[-1] == f".ends {cell.name}"


@pytest.mark.parametrize("cell", catalog.DECAPS, ids=lambda c: c.name)
def test_schematic_repeats_instances(cell):
    text = build.schematic(cell)
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert " m=" not in text
    assert sum(1 for words in instances if words[4] == "rppd") == cell.rows * cell.resistors
    assert sum(1 for words in instances if words[5] == "sg13_lv_nmos") == cell.rows


def test_nominal_resistance_by_hand():
    # 260 ohm/sq over 0.05 squares and 35 ohm um at each end of a 10 um unit, nine units a row and five rows
    assert Decap(10000, 1000, 80, 5, 10000, 500, 9).nominal_ohms() == pytest.approx((260 * 0.5 / 10 + 70 / 10) / 45)
    assert Decap(10000, 1000, 16, 1, 8000, 1380, 2).nominal_ohms() == pytest.approx((260 * 1.38 / 8 + 70 / 8) / 2)


# BENCHES ON THE SCHEMATIC

def oxide():
    """toxo in m and epsroxo of sg13g2_lv_nmos at the typical corner, from the kit's model card and corner file."""
    card = (MODELS / "sg13g2_moslv_parm.lib").read_text().split(".model sg13g2_lv_nmos_psp ")[1].split(".model")[0]
    toxo = re.search(r"\btoxo\s*=\s*'([-+.\deE]+)\s*\*\s*(\w+)'", card)
    epsroxo = float(re.search(r"\bepsroxo\s*=\s*([-+.\deE]+)", card).group(1))
    corner = (MODELS / "cornerMOSlv.lib").read_text().split(".LIB mos_tt\n")[1].split(".ENDL mos_tt")[0]
    factor = float(re.search(rf"\.param\s+{toxo.group(2)}\s*=\s*([-+.\deE]+)", corner).group(1))
    return float(toxo.group(1)) * factor, epsroxo


def cox_pf(cell):
    toxo, epsroxo = oxide()
    return EPS0 * epsroxo / toxo * cell.gate_area_um2 * 1e-12 * 1e12


def single_device(folder, width_um, length_um, vdd, temp):
    """Gate current in A and capacitance in F at 1 GHz of one sg13_lv_nmos with its gate at vdd and the rest at 0."""
    deck = "\n".join([
        "one thin-oxide NMOS as a gate capacitor",
        spice.model_lines(),
        f".temp {temp}",
        f"X1 0 g 0 0 sg13_lv_nmos w={width_um}u l={length_um}u ng=1",
        f"V1 g 0 dc {vdd} ac 1",
        ".control", "op", "let current = -i(v1)", "print current",
        "ac lin 1 1g 1g", "let farad = imag(-i(v1)) / (2 * pi * 1e9)", "print farad", ".endc", ".end", "",
    ])
    found = spice.run(deck, folder, ["current", "farad"])
    return found["current"], found["farad"]


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    """Each decap bench on its cell's schematic at tt, at 1.2 V and 27 C and at 1.32 V and 85 C."""
    folder = tmp_path_factory.mktemp("decap_benches")
    found = {}
    for bench in BENCHES:
        cells = build.schematic(bench_cell(bench))
        for tag, temp, vdd in (("supply", 27, 1.2), ("leakage", 85, 1.32)):
            run = folder / bench / tag
            benches.run(bench, cells, run, temp=temp, vdd=vdd, models=spice.model_lines())
            found[bench, tag] = decap_post.figures(run)
    return found


@pytest.mark.xfail(strict=True, reason="the model's capacitance in inversion is 0.81 to 0.82 of Cox times the gate "
                                       "area (poly depletion and the depth of the inversion charge), 18 % under it")
@pytest.mark.parametrize("bench", BENCHES)
def test_capacitance_within_15_percent_of_cox_times_the_drawn_gate_area(schematic_runs, bench):
    assert schematic_runs[bench, "supply"]["c_pf"] == pytest.approx(cox_pf(bench_cell(bench)), rel=0.15)


def test_cox_from_the_model_card_by_hand():
    toxo, epsroxo = oxide()
    assert (toxo, epsroxo) == (pytest.approx(2.2404e-9), 3.9)
    assert cox_pf(Decap(10000, 1000, 80, 5, 10000, 500, 9)) == pytest.approx(15.413 * 4000 / 1000, rel=1e-4)


@pytest.mark.parametrize("bench", BENCHES)
def test_capacitance_is_that_of_one_finger_times_the_finger_count(schematic_runs, bench, tmp_path):
    # The schematic gives each row as one device of ng fingers, which the model reads 3.0 % under as many devices of
    # one finger.
    cell = bench_cell(bench)
    _, farad = single_device(tmp_path, cell.width / 1000, cell.length / 1000, 1.2, 27)
    assert schematic_runs[bench, "supply"]["c_pf"] == pytest.approx(farad * cell.fingers * cell.rows * 1e12, rel=0.05)


@pytest.mark.parametrize("bench", BENCHES)
def test_series_resistance_is_the_rppd_of_every_row_in_parallel(schematic_runs, bench):
    assert schematic_runs[bench, "supply"]["esr_ohm"] == pytest.approx(bench_cell(bench).nominal_ohms(), rel=0.05)


@pytest.mark.parametrize("bench", BENCHES)
def test_leakage_within_a_factor_of_2_of_a_square_device_scaled_to_the_gate_area(schematic_runs, bench, tmp_path):
    current, _ = single_device(tmp_path, 10, 10, 1.32, 85)
    scaled = current / 100 * bench_cell(bench).gate_area_um2 * 1e6
    assert 0.5 < schematic_runs[bench, "leakage"]["leakage_ua"] / scaled < 2


def test_inversion_holds_at_1v08(schematic_runs):
    for bench in BENCHES:
        assert schematic_runs[bench, "supply"]["c_ratio_1v08"] >= 0.9


def test_deck_reads_a_series_rc_and_a_leak(tmp_path):
    name = catalog.DECAPS[-1].name
    cells = f".subckt {name} VDD VSS\nR1 VDD mid 1\nC1 mid VSS 50p\nR2 VDD VSS 1meg\n.ends {name}\n"
    benches.run("decap_lna", cells, tmp_path)
    found = decap_post.figures(tmp_path)
    z = 1 / (1 / series_rc(1, 50e-12) + 1e-6)
    assert found["c_pf"] == pytest.approx(-1 / (2 * math.pi * 1e9 * z.imag) * 1e12, rel=1e-6)
    assert found["c_pf"] == pytest.approx(50, rel=1e-4)
    assert found["esr_ohm"] == pytest.approx(z.real, rel=1e-6)
    assert found["c_ratio_1v08"] == pytest.approx(1, abs=1e-9)
    assert found["leakage_ua"] == pytest.approx(1.2, rel=1e-6)


# POST SCRIPT

def series_rc(ohms, farad):
    return complex(ohms, -1 / (2 * math.pi * 1e9 * farad))


def write_records(folder, supply=series_rc(6, 50e-12), low=None, leakage=1e-6, frequency=1e9):
    """The three files as the deck writes them, with wr_singlescale and wr_vecnames."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, z in ((decap_post.SUPPLY, supply), (decap_post.LOW, supply if low is None else low)):
        (folder / name).write_text(f" frequency z z \n {frequency:.12e} {z.real:.12e} {z.imag:.12e} \n")
    (folder / decap_post.LEAKAGE).write_text(f" vdd leakage \n 1.200000000000e+00 {leakage:.12e} \n")
    return folder


def test_figures_of_a_series_rc(tmp_path):
    found = decap_post.figures(write_records(tmp_path, low=series_rc(6.5, 49e-12), leakage=2e-6))
    assert found["c_pf"] == pytest.approx(50, rel=1e-9)
    assert found["esr_ohm"] == pytest.approx(6, rel=1e-9)
    assert found["c_ratio_1v08"] == pytest.approx(0.98, rel=1e-9)
    assert found["leakage_ua"] == pytest.approx(2, rel=1e-9)


@pytest.mark.parametrize("low,high", [(45e-12, 50e-12), (50e-12, 45e-12)])
def test_ratio_is_the_low_supply_over_the_supply_in_either_order(tmp_path, low, high):
    found = decap_post.figures(write_records(tmp_path, supply=series_rc(6, high), low=series_rc(6, low)))
    assert found["c_ratio_1v08"] == pytest.approx(low / high, rel=1e-9)


@pytest.mark.parametrize("record", ["supply", "low"])
@pytest.mark.parametrize("reactance,ok", [(-1e-9, True), (0.0, False), (1e-9, False)])
def test_capacitance_just_past_zero(tmp_path, record, reactance, ok):
    folder = write_records(tmp_path, **{record: complex(6, reactance)})
    if ok:
        assert decap_post.figures(folder)["c_pf"] > 0
    else:
        with pytest.raises(FigureError, match="is not capacitive"):
            decap_post.figures(folder)


@pytest.mark.parametrize("record", ["supply", "low"])
@pytest.mark.parametrize("resistance,ok", [(1e-9, True), (0.0, False), (-1e-9, False)])
def test_resistance_just_past_zero(tmp_path, record, resistance, ok):
    folder = write_records(tmp_path, **{record: complex(resistance, -3)})
    if ok:
        decap_post.figures(folder)
    else:
        with pytest.raises(FigureError, match="series resistance .* is not positive"):
            decap_post.figures(folder)


@pytest.mark.parametrize("current,ok", [(1e-15, True), (0.0, False), (-1e-15, False)])
def test_leakage_just_past_zero(tmp_path, current, ok):
    folder = write_records(tmp_path, leakage=current)
    if ok:
        assert decap_post.figures(folder)["leakage_ua"] == pytest.approx(1e-9)
    else:
        with pytest.raises(FigureError, match="leakage .* is not positive"):
            decap_post.figures(folder)


@pytest.mark.parametrize("shift,holds", [(1 + 5e-10, True), (1 + 2e-9, False), (1 - 2e-9, False)])
def test_record_must_be_at_one_gigahertz(tmp_path, shift, holds):
    folder = write_records(tmp_path, frequency=1e9 * shift)
    if holds:
        assert decap_post.figures(folder)["c_pf"] == pytest.approx(50, rel=1e-6)
    else:
        with pytest.raises(FigureError, match="not at 1 GHz"):
            decap_post.figures(folder)


@pytest.mark.parametrize("name", [decap_post.SUPPLY, decap_post.LOW, decap_post.LEAKAGE])
def test_missing_record_fails(tmp_path, name):
    folder = write_records(tmp_path)
    (folder / name).unlink()
    with pytest.raises(FigureError, match="was not written"):
        decap_post.figures(folder)


@pytest.mark.parametrize("name", [decap_post.SUPPLY, decap_post.LOW, decap_post.LEAKAGE])
@pytest.mark.parametrize("damage,message", [
    (lambda row: row[:-1], "columns"),
    (lambda row: row[:-1] + ["x"], "not a row of numbers"),
    (lambda row: row[:-1] + ["nan"], "not finite"),
    (lambda row: row[:-1] + ["inf"], "not finite"),
])
def test_garbled_record_fails(tmp_path, name, damage, message):
    folder = write_records(tmp_path)
    path = folder / name
    header, row = path.read_text().splitlines()
    path.write_text(header + "\n " + " ".join(damage(row.split())) + "\n")
    with pytest.raises(FigureError, match=message):
        decap_post.figures(folder)


@pytest.mark.parametrize("name", [decap_post.SUPPLY, decap_post.LEAKAGE])
def test_record_with_two_rows_or_none_fails(tmp_path, name):
    folder = write_records(tmp_path)
    path = folder / name
    header, row = path.read_text().splitlines()
    path.write_text(f"{header}\n{row}\n{row}\n")
    with pytest.raises(FigureError, match="not the one at 1 GHz|not one"):
        decap_post.figures(folder)
    path.write_text(f"{header}\n")
    with pytest.raises(FigureError, match="holds no rows"):
        decap_post.figures(folder)


def test_other_header_fails(tmp_path):
    folder = write_records(tmp_path)
    (folder / decap_post.SUPPLY).write_text(" frequency y y \n 1e9 6 -3 \n")
    with pytest.raises(FigureError, match="does not start with the header"):
        decap_post.figures(folder)


def test_main_prints_each_figure_once(tmp_path, capsys):
    assert decap_post.main([str(write_records(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(decap_post.PRINTED)
    assert lines[0] == "c_pf = 50"


def test_main_reads_the_folder_from_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_records(tmp_path)))
    assert decap_post.main([]) == 0
    assert "esr_ohm = 6\n" in capsys.readouterr().out


def test_main_fails_on_a_bad_record_and_prints_no_figure(tmp_path, capsys):
    assert decap_post.main([str(write_records(tmp_path, supply=complex(6, 3)))]) == 1
    assert capsys.readouterr().out == ""


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decap_post.main([]) == 2


def test_post_script_runs_on_the_standard_library_alone(tmp_path):
    result = subprocess.run([sys.executable, "-S", "-m", "locwell.decap_post", str(write_records(tmp_path))],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count(" = ") == len(decap_post.PRINTED)
