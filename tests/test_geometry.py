import klayout.db as db
import pytest

from locwell.checks import geometry
from locwell.checks.geometry import CONTACT_GAP, TOLERANCE_NM, check_pair, check_rings, pair_figures, read_extraction
from locwell.primitives.diff_pair import DiffPair
from locwell.primitives.guard_ring import GuardRing
from locwell.primitives.rf_transistor import RfTransistor

TABLE = geometry.layer_table()

# The cases are drawn here with klayout.db, in nm at a database unit of 1 nm, and written to tmp_path.


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*TABLE[layer + ".drawing"])).insert(db.Box(x1, y1, x2, y2))

    def label(self, text, metal, x, y):
        self.cell.shapes(self.layout.layer(*TABLE[metal + ".text"])).insert(db.Text(text, x, y))

    def write(self, folder):
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


# RING CASES
# A 2 by 1 um NMOS with one gate finger, and a ptap ring 300 nm wide round it, with contacts at a 340 nm pitch
# and Metal1 20 nm inside the tap. The bottom side is drawn in two pieces that meet at its middle.

DEVICE = (0, 0, 2000, 1000)
CLEARANCE = 600
RING = 300
STACK_TO_METAL4 = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


def ring_case(folder, name="ring_case", gap=0, metal_gap=0, top_pitch=340, reach=None, tie="Metal1",
              outside_device=False, device=True, stack=STACK_TO_METAL4):
    """gap opens the tap, contacts and Metal1 of the bottom side, metal_gap the Metal1 of the left side alone.
    reach puts the device's right edge that far into the ring (negative: inside the hole). top_pitch spaces the
    contacts of the top side. tie labels VSS on the ring's Metal1, on Metal4 above the stack, or ("none") on a
    Metal1 box apart from the ring."""
    drawing = Drawing(name)
    ix1, iy1, ix2, iy2 = DEVICE[0] - CLEARANCE, DEVICE[1] - CLEARANCE, DEVICE[2] + CLEARANCE, DEVICE[3] + CLEARANCE
    if reach is not None:
        ix2 = DEVICE[2] - reach
    ox1, oy1, ox2, oy2 = ix1 - RING, iy1 - RING, ix2 + RING, iy2 + RING
    middle = (ox1 + ox2) // 2

    # DEVICE
    if device:
        drawing.box("Activ", *DEVICE)
        drawing.box("GatPoly", 900, -200, 1100, 1200)
    if outside_device:
        drawing.box("Activ", ox2 + 1000, 0, ox2 + 3000, 1000)

    # TAP
    sides = [(ox1, oy1, middle, iy1), (middle + gap, oy1, ox2, iy1), (ox1, iy2, ox2, oy2), (ox1, iy1, ix1, iy2),
             (ix2, iy1, ox2, iy2)]
    for side in sides:
        drawing.box("Activ", *side)
        drawing.box("pSD", *side)

    # CONTACTS
    low, high = oy1 + 70, oy2 - 230
    for x in range(ox1 + 70, ox2 - 229, 340):
        if not gap or not middle - 160 < x < middle + gap:
            drawing.box("Cont", x, low, x + 160, low + 160)
    for x in range(ox1 + 70, ox2 - 229, top_pitch):
        drawing.box("Cont", x, high, x + 160, high + 160)
    for y in range(low, high + 1, 340):
        drawing.box("Cont", ox1 + 70, y, ox1 + 230, y + 160)
        drawing.box("Cont", ox2 - 230, y, ox2 - 70, y + 160)

    # METAL1
    for x1, y1, x2, y2 in sides:
        if x1 == ox1 and x2 == ix1 and metal_gap:
            drawing.box("Metal1", x1 + 20, y1, x2 - 20, (y1 + y2) // 2)
            drawing.box("Metal1", x1 + 20, (y1 + y2) // 2 + metal_gap, x2 - 20, y2)
        else:
            drawing.box("Metal1", max(x1, ox1 + 20), max(y1, oy1 + 20), min(x2, ox2 - 20), min(y2, oy2 - 20))

    # SUPPLY
    if tie == "Metal1":
        drawing.label("VSS", "Metal1", ox1 + 150, (oy1 + oy2) // 2)
    elif tie == "Metal4":
        x, y = ox1 + 150, (oy1 + oy2) // 2
        for layer in stack:
            size = 100 if layer.startswith("Via") else 200
            drawing.box(layer, x - size, y - size, x + size, y + size)
        drawing.label("VSS", "Metal4", x, y)
    else:
        drawing.box("Metal1", ox1 - 2000, oy1, ox1 - 1000, oy1 + 500)
        drawing.label("VSS", "Metal1", ox1 - 1500, oy1 + 250)
    return drawing.write(folder)


def rings_of(folder, expected=1, **case):
    return check_rings(ring_case(folder, **case), "ring_case", expected, TABLE)


@pytest.mark.parametrize("case", [
    {},
    {"reach": -5},
    {"top_pitch": CONTACT_GAP + 160},
    {"tie": "Metal4"},
], ids=["pieces_that_meet", "device_5nm_inside", "contacts_400nm_apart", "tied_on_metal4"])
def test_ring_just_inside_each_limit_passes(tmp_path, case):
    lines, failed = rings_of(tmp_path, **case)
    assert failed == 0, lines
    assert lines == [line for line in lines if line.endswith(": pass")]


@pytest.mark.parametrize("gap", [5, 10])
def test_ring_with_a_gap_fails(tmp_path, gap):
    lines, failed = rings_of(tmp_path, gap=gap)
    assert failed == 1
    assert lines == ["ring_case: 0 closed tap loops where 1 are expected: fail"]


def test_ring_whose_metal1_has_a_gap_fails(tmp_path):
    lines, failed = rings_of(tmp_path, metal_gap=10)
    assert failed == 1
    assert "metal1 round no" in lines[0]


def test_ring_with_contacts_410nm_apart_fails(tmp_path):
    lines, failed = rings_of(tmp_path, top_pitch=CONTACT_GAP + 170)
    assert failed == 1
    assert "contacts round no" in lines[0]


@pytest.mark.parametrize("case", [{"tie": "none"}, {"tie": "Metal4", "stack": ("Via1", "Metal2", "Via2", "Metal3",
                                                                                "Metal4")}],
                         ids=["label_apart", "no_via3"])
def test_ring_closed_but_not_tied_fails(tmp_path, case):
    lines, failed = rings_of(tmp_path, **case)
    assert failed == 1
    assert "loop closed" in lines[0] and "tied to VSS no" in lines[0]


@pytest.mark.parametrize("case", [{"reach": 10}, {"reach": 0}, {"outside_device": True}],
                         ids=["10nm_into_the_ring", "touching_the_ring", "outside_the_ring"])
def test_device_outside_the_hole_fails(tmp_path, case):
    lines, failed = rings_of(tmp_path, **case)
    assert failed == 1
    assert "holds" in lines[0] and "0 astray" not in lines[0]


def test_ring_round_no_device_fails(tmp_path):
    lines, failed = rings_of(tmp_path, device=False)
    assert failed == 1
    assert "holds 0 of 0 devices" in lines[0]


def test_more_rings_expected_than_drawn_fails(tmp_path):
    lines, failed = rings_of(tmp_path, expected=2)
    assert failed == 1
    assert lines[-1] == "ring_case: 1 closed tap loops where 2 are expected: fail"


@pytest.mark.parametrize("polarity,tap,supply", [("n", "ptap", "VSS"), ("p", "ntap", "VDD")])
def test_drawn_guard_ring_passes(tmp_path, polarity, tap, supply):
    ring = GuardRing(RfTransistor(polarity, 1000, 4))
    lines, failed = check_rings(ring.draw().build(tmp_path), ring.name, 1, TABLE)
    assert failed == 0, lines
    assert f"{tap} ring" in lines[0] and f"tied to {supply} yes" in lines[0]


# PAIR CASES
# Rows as the pair generator draws them, fingers 880 nm apart at L = 500 nm: each row is a dummy finger, the units
# of two fingers about their drain, and a dummy. Gates rise to Metal2 buses above the row and diffusions fall to
# buses below it, one bus for each port, and Metal3 straps join the rows' buses. Each port is labelled on Metal2.

LENGTH = 500
WIDTH = 2000
PITCH = LENGTH + 2 * 110 + 160
FIRST = 340                       # left edge of the first finger
ROW_PITCH = 8000
GATE_BUSES = {"GA": 1000, "GB": 1600, "VSS": 2200}    # above the row's active
DIFFUSION_BUSES = {"S": -1300, "DA": -1900, "DB": -2500}
BUS = 300
LEFT = -4000


def pair_case(folder, rows=("ABBA",), name="pair_case", shifts=None, labels=("GA", "GB", "DA", "DB", "S", "VSS"),
              drains=None, end_dummies=True):
    """shifts moves fingers of the top row along x, by finger index from the left dummy. drains gives the drain
    of a unit, by (row, unit), in place of its own."""
    shifts = shifts or {}
    drains = drains or {}
    drawing = Drawing(name)
    nets = list(GATE_BUSES) + list(DIFFUSION_BUSES)
    for index, pattern in enumerate(rows):
        y0 = -index * ROW_PITCH
        roles = ["dummy"] + [unit for unit in pattern for _ in range(2)] + ["dummy"]
        columns = ["S", "S"]
        for number, unit in enumerate(pattern):
            columns += [drains.get((index, number), "D" + unit), "S"]
        columns.append("S")
        if not end_dummies:
            roles, columns = roles[:-1], columns[:-1]
        right = FIRST + len(roles) * PITCH - PITCH + LENGTH + 340
        drawing.box("Activ", 0, y0, right, y0 + WIDTH)

        # FINGERS
        for finger, role in enumerate(roles):
            x = FIRST + finger * PITCH + (shifts.get(finger, 0) if index == 0 else 0)
            centre = x + LENGTH // 2
            bus = y0 + WIDTH + GATE_BUSES["VSS" if role == "dummy" else "G" + role]
            drawing.box("GatPoly", x, y0 - 200, x + LENGTH, y0 + WIDTH + 600)
            drawing.box("Cont", centre - 80, y0 + WIDTH + 370, centre + 80, y0 + WIDTH + 530)
            drawing.box("Metal1", centre - 100, y0 + WIDTH + 320, centre + 100, bus + BUS)
            drawing.box("Via1", centre - 100, bus + 50, centre + 100, bus + 250)

        # DIFFUSIONS
        for column, net in enumerate(columns):
            x = FIRST - 190 + column * PITCH
            bus = y0 + DIFFUSION_BUSES[net]
            drawing.box("Cont", x - 80, y0 + 70, x + 80, y0 + WIDTH - 70)
            drawing.box("Metal1", x - 120, bus, x + 120, y0 + WIDTH - 50)
            drawing.box("Via1", x - 100, bus + 50, x + 100, bus + 250)

        # BUSES
        for net in nets:
            bus = y0 + (WIDTH + GATE_BUSES[net] if net in GATE_BUSES else DIFFUSION_BUSES[net])
            drawing.box("Metal2", LEFT, bus, right + 200, bus + BUS)
            strap = LEFT + 500 + nets.index(net) * 500
            drawing.box("Via2", strap + 50, bus + 50, strap + 250, bus + 250)
            if index == 0 and net in labels:
                drawing.label(net, "Metal2", LEFT + 100, bus + BUS // 2)
    for net in nets:
        strap = LEFT + 500 + nets.index(net) * 500
        drawing.box("Metal3", strap, -(len(rows) - 1) * ROW_PITCH - 3000, strap + BUS, WIDTH + 3000)
    return drawing.write(folder)


def pair_of(folder, **case):
    return check_pair(pair_case(folder, **case), "pair_case", TABLE)


def test_one_row_pair_passes(tmp_path):
    pair = pair_of(tmp_path)
    assert pair.ok, pair.line()
    assert pair.patterns == ["AABBBBAA"]
    assert pair.offset == 0


def test_two_row_pair_passes(tmp_path):
    pair = pair_of(tmp_path, rows=("ABBA", "BAAB"))
    assert pair.ok, pair.line()
    assert pair.patterns == ["AABBBBAA", "BBAAAABB"]
    assert pair.offset == 0


@pytest.mark.parametrize("rows,offset", [(("AB",), 2 * PITCH), (("ABBA", "ABBA"), 0), (("AABB", "BBAA"), 0)])
def test_asymmetric_rows_fail(tmp_path, rows, offset):
    pair = pair_of(tmp_path, rows=rows)
    assert not pair.errors
    assert not pair.symmetric and not pair.ok
    assert pair.offset == pytest.approx(offset)


@pytest.mark.parametrize("shift,ok", [(4 * TOLERANCE_NM, True), (4 * (TOLERANCE_NM + 1), False)])
def test_centroid_offset_at_the_tolerance(tmp_path, shift, ok):
    # One of the four A fingers of ABBA moved by shift moves A's centroid by a quarter of it.
    pair = pair_of(tmp_path, shifts={1: shift})
    assert pair.offset == shift / 4
    assert pair.symmetric
    assert pair.ok is ok


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_larger_offset_of_two_pairs_is_reported(tmp_path, order):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    pairs = [pair_of(first, shifts={1: 8}), pair_of(second, shifts={2: 20})]
    figures = pair_figures([pairs[index] for index in order])
    assert figures == {"pairs_failed": 0, "pair_centroid_nm": 5, "pairs_asymmetric": 0}


def test_unlabelled_gate_fails(tmp_path):
    pair = pair_of(tmp_path, labels=("GB", "DA", "DB", "S", "VSS"))
    assert pair.errors == ["no GA label on any metal"]
    assert pair.line() == "pair_case: no GA label on any metal: fail"


def test_gds_that_does_not_open_fails(tmp_path):
    path = tmp_path / "pair_case.gds"
    path.write_bytes(b"not a GDS stream")
    pair = check_pair(path, "pair_case", TABLE)
    assert len(pair.errors) == 1 and "does not open" in pair.errors[0]
    lines, failed = check_rings(path, "pair_case", 1, TABLE)
    assert failed == 1 and "does not open" in lines[0]


def test_missing_top_cell_fails(tmp_path):
    path = pair_case(tmp_path, name="other")
    pair = check_pair(path, "pair_case", TABLE)
    assert pair.errors == [f"{path} has no cell pair_case (top cells: other)"]


def test_missing_file_fails(tmp_path):
    pair = check_pair(tmp_path / "pair_case.gds", "pair_case", TABLE)
    assert pair.errors == [f"{tmp_path / 'pair_case.gds'}: no such file"]


def test_drain_that_disagrees_with_the_gate_fails(tmp_path):
    pair = pair_of(tmp_path, drains={(0, 0): "DB"})
    assert len(pair.errors) == 2
    assert all("gate on GA but diffusions on" in error and "DB" in error for error in pair.errors)


def test_device_with_no_fingers_fails(tmp_path):
    pair = pair_of(tmp_path, rows=("AAAA",))
    assert pair.errors == ["device B has no fingers"]


def test_row_without_a_dummy_at_its_end_fails(tmp_path):
    pair = pair_of(tmp_path, end_dummies=False)
    assert pair.errors == ["the row at y 1 um does not end in a dummy at each end"]


@pytest.mark.xfail(strict=True, reason="the checker reads fingers that run along y only: a pair turned by 90 "
                                       "degrees has its diffusions above and below each finger, where no probe looks")
def test_pair_turned_by_90_degrees(tmp_path):
    path = pair_case(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().transform(db.Trans(db.Trans.R90))
    layout.write(str(path))
    assert check_pair(path, "pair_case", TABLE).ok


def test_pair_figures_left_out_when_a_pair_is_not_measured(tmp_path):
    pairs = [pair_of(tmp_path), check_pair(tmp_path / "missing.gds", "missing", TABLE)]
    assert pair_figures(pairs) == {"pairs_failed": 1}


def test_centroid_of_the_drawn_one_row_pair_by_hand(tmp_path):
    # pair_nmos_w2_l0p5_abba: a finger pitch of L + 2 * 110 + 160 = 880 nm, the dummy's centre 110 + 160 + 70 + L / 2
    # = 590 nm from the active's left edge, A on fingers 1, 2, 7 and 8, B on 3 to 6, so both at 590 + 4.5 * 880 nm,
    # and half the 2 um finger width up.
    pair_cell = DiffPair("n", 2000, 500, ("ABBA",))
    pair = check_pair(pair_cell.draw().build(tmp_path), pair_cell.name, TABLE)
    assert pair.ok, pair.line()
    centres = [finger.x for finger in pair.rows[0]]
    assert [b - a for a, b in zip(centres, centres[1:])] == [880] * 9
    assert centres[0] == 590
    assert pair.centroids == {"A": (590 + 4.5 * 880, 1000), "B": (590 + 4.5 * 880, 1000)}


# EXTRACTION
# Netlists as Magic writes them with parasitics: each net in pieces named NET__label..., joined by resistors.

def extraction(folder, cell, terminals):
    lines = [f".subckt {cell} DA DB GA GB S VSS"]
    for index, (drain, gate, source, bulk) in enumerate(terminals):
        lines.append(f"X{index} {drain}__label0xt{index} {gate}__label1xt0 {source}__label2xt{index}\n"
                     f"+ {bulk}__label3xt{index} sg13_lv_nmos w=2u l=0.5u")
    lines += ["Rw0 S S__label2xt0 0.18", "Cw0 S__label2xt0 untied_substrate 1e-16", f".ends {cell}"]
    path = folder / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return read_extraction(path)[cell]


def abba_transistors():
    fingers = [("S", "VSS", "S")] + [("DA", "GA", "S")] * 2 + [("DB", "GB", "S")] * 4 + [("DA", "GA", "S")] * 2
    return [(*finger, "VSS") for finger in fingers + [("S", "VSS", "S")]]


def test_extraction_read_by_net(tmp_path):
    transistors = extraction(tmp_path, "pair_case", abba_transistors()[:2])
    assert transistors == [("S", "VSS", "S", "VSS"), ("DA", "GA", "S", "VSS")]


def test_pair_that_its_extraction_confirms_passes(tmp_path):
    pair = check_pair(pair_case(tmp_path), "pair_case", TABLE, extracted=extraction(tmp_path, "pair_case",
                                                                                       abba_transistors()))
    assert pair.ok and pair.compared, pair.line()


def test_pair_whose_extraction_differs_fails(tmp_path):
    transistors = abba_transistors()
    transistors[1] = ("DB", "GB", "S", "VSS")
    pair = check_pair(pair_case(tmp_path), "pair_case", TABLE, extracted=extraction(tmp_path, "pair_case",
                                                                                       transistors))
    assert pair.errors == ["1 transistors extracted alone with the gate on GB, diffusions on DB and S and the bulk on VSS",
                           "1 transistors drawn alone with the gate on GA, diffusions on DA and S and the bulk on VSS"]


def test_pair_missing_from_the_extraction_fails(tmp_path):
    pair = check_pair(pair_case(tmp_path), "pair_case", TABLE, extracted=[])
    assert len(pair.errors) == 3 and all("drawn alone" in error for error in pair.errors)


@pytest.mark.parametrize("bulk,ok", [("VSS", True), ("untied_substrate", False)])
def test_ring_cell_bulks_on_the_supply(tmp_path, bulk, ok):
    transistors = extraction(tmp_path, "ring_case", [("D", "G", "S", bulk)])
    lines, failed = check_rings(ring_case(tmp_path), "ring_case", 1, TABLE, transistors)
    assert lines[-1] == f"ring_case extraction: 1 transistors, bulks on {bulk}: {'pass' if ok else 'fail'}"
    assert failed == (not ok)


def test_ring_cell_with_no_extracted_transistor_fails(tmp_path):
    lines, failed = check_rings(ring_case(tmp_path), "ring_case", 1, TABLE, [])
    assert failed == 1
    assert lines[-1] == "ring_case extraction: 0 transistors, bulks on nothing: fail"


# COMMAND LINE

def test_command_line_on_a_folder_without_the_cells(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert geometry.main(["--gds", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures == {"rings_failed": str(sum(geometry.RING_CELLS.values())),
                       "lna_rings_failed": str(sum(geometry.LNA_RINGS.values())),
                       "pairs_failed": str(len(geometry.PAIRS))}


def test_missing_layer_table_stops_the_command(tmp_path, capsys):
    assert geometry.main(["--gds", str(tmp_path), "--pdk-root", str(tmp_path)]) == 2
    assert "no layer table" in capsys.readouterr().err


def test_missing_netlist_stops_the_command(tmp_path, capsys):
    assert geometry.main(["--gds", str(tmp_path), "--netlist", str(tmp_path / "cells.spice")]) == 2
    assert "the extracted netlist can't be read" in capsys.readouterr().err


def test_command_line_compares_every_cell_with_the_extraction(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text("* nothing extracted\n")
    assert geometry.main(["--gds", str(tmp_path), "--netlist", str(tmp_path / "cells.spice")]) == 0
    assert "judged on their GDS alone" not in capsys.readouterr().out
