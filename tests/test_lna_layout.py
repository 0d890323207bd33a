import re
import subprocess
import shutil
import tomllib

import klayout.db as db
import pytest

from locwell import tech
from locwell.lna import design, layout, picture, sizing
from locwell.magic import ROOT, LayoutError


# GDS layer and datatype of the drawn shapes that the tests read back
ACTIV, GATPOLY, POLYRES, MIM = (1, 0), (5, 0), (128, 0), (36, 0)
VIA1, VIA2 = (19, 0), (29, 0)
METAL_NUMBERS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "m6": 126}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the layout cannot be built")
    folder = tmp_path_factory.mktemp("lna_layout")
    placements = design.load()
    gds = layout.build(placements, folder)
    drawn = layout.draw(placements)
    gds_layout = db.Layout()
    gds_layout.read(str(gds))
    return gds, gds_layout, drawn, placements


def region(gds_layout, layer, box=None):
    top = gds_layout.top_cell()
    shapes = db.Region(top.begin_shapes_rec(gds_layout.layer(*layer)))
    shapes.merge()
    if box is not None:
        shapes &= db.Region(db.Box(*box))
    return shapes


def texts(gds_layout):
    """(text, GDS layer, x, y) of every label in the top cell, in nm."""
    top = gds_layout.top_cell()
    found = []
    for index in gds_layout.layer_indexes():
        info = gds_layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, info.layer, shape.text.trans.disp.x, shape.text.trans.disp.y))
    return found


# PORTS

def test_signal_and_vss_ports_sit_on_their_edges_and_metals(built):
    _, gds_layout, drawn, _ = built
    x1, y1, x2, y2 = drawn.extent
    labels = {text: (layer, x, y) for text, layer, x, y in texts(gds_layout) if text in ("IN", "OUT", "VDD", "VSS")}
    assert set(labels) == {"IN", "OUT", "VDD", "VSS"}
    edge = layout.RAIL
    assert labels["IN"][1] - x1 <= edge and labels["IN"][0] >= METAL_NUMBERS["m3"]
    assert x2 - labels["OUT"][1] <= edge and labels["OUT"][0] >= METAL_NUMBERS["m3"]
    assert labels["VSS"][2] - y1 <= edge and labels["VSS"][0] == METAL_NUMBERS[layout.TOP_SUPPLY]


def test_vdd_port_sits_on_the_top_rail_that_carries_the_decoupling_bus(built):
    _, gds_layout, drawn, _ = built
    layer = [layer for text, layer, _, _ in texts(gds_layout) if text == "VDD"]
    assert layer == [METAL_NUMBERS[layout.TOP_SUPPLY]]
    port = {lab.text: lab for lab in drawn.cell.labels if lab.port}["VDD"]
    bus = drawn.parts["decap"].port("VDD")
    assert port.y2 - port.y1 == layout.RAIL
    assert port.y1 < bus.y1 and port.y2 == bus.y2
    assert port.x1 >= bus.x2


def test_signal_and_vss_port_labels_touch_the_edges_of_the_block(built):
    _, _, drawn, _ = built
    x1, y1, x2, y2 = drawn.extent
    ports = {lab.text: lab for lab in drawn.cell.labels if lab.port}
    assert ports["IN"].x1 == x1 and ports["OUT"].x2 == x2
    assert ports["VSS"].y1 == y1


# FEEDBACK PATH

def cuts(gds_layout, layer, box):
    return region(gds_layout, layer, box).count()


# IN meets Rf's PLUS bar on Metal3 and NF joins its MINUS bar to the silicided share on Metal2; X leaves the share's
# MINUS head on Metal3.
FEEDBACK_VIAS = (("rf", "PLUS", (VIA1, VIA2)), ("rf", "MINUS", (VIA1,)), ("rsil", "PLUS", (VIA1,)),
                 ("rsil", "MINUS", (VIA1, VIA2)))


@pytest.mark.parametrize("role,port,levels", FEEDBACK_VIAS, ids=[f"{role}_{port}" for role, port, _ in FEEDBACK_VIAS])
def test_feedback_path_has_two_cuts_at_every_via_level(built, role, port, levels):
    _, gds_layout, drawn, _ = built
    bar = drawn.parts[role].port(port)
    box = (bar.x1 - layout.HEAD_GROW, bar.y1, bar.x2 + layout.HEAD_GROW, bar.y2 + layout.HEAD_REACH)
    for via in levels:
        assert cuts(gds_layout, via, box) >= 2, via


RES = (24, 0)     # the kit's marker of an rsil body


def test_silicided_share_is_drawn_with_the_units_and_length_of_the_design_point(built):
    # LVS adds series units up by their length, so one long unit in the schematic would pass against two drawn ones,
    # which differ by the resistance of two heads.
    _, gds_layout, drawn, placements = built
    cell = placements["rsil"].cell
    bodies = region(gds_layout, RES, drawn.parts["rsil"].bbox)
    assert sorted((p.bbox().width(), p.bbox().height()) for p in bodies.each()) == \
        [(cell.width, cell.length)] * (cell.units + 2)
    assert region(gds_layout, RES).count() == cell.units + 2


def test_cut_count_reads_zero_where_no_via_is_drawn(built):
    _, gds_layout, drawn, _ = built
    x1, y1, x2, y2 = drawn.parts["cc"].bbox
    assert cuts(gds_layout, VIA1, (x1 + 2000, y1 + 4000, x1 + 12000, y1 + 14000)) == 0


# DRAWN SIZES AGAINST THE DESIGN POINT

def fingers_and_width(gds_layout, part):
    """Finger count and finger width of the transistor drawn in a part's extent: the channel active is the active
    that the gate poly crosses, and it splits into one more source or drain region than it has fingers."""
    active = region(gds_layout, ACTIV, part.bbox)
    poly = region(gds_layout, GATPOLY, part.bbox)
    channel = active.interacting(poly)
    assert channel.count() == 1, part.role
    box = channel.bbox()
    regions = (channel - poly).count()
    return regions - 1, box.height()


@pytest.mark.parametrize("role", ["m1", "m2", "m3", "p1", "p2"])
def test_drawn_transistor_sizes_match_the_design_point(built, role):
    _, gds_layout, drawn, placements = built
    cell = placements[role].cell
    assert fingers_and_width(gds_layout, drawn.parts[role]) == (cell.fingers, cell.width)


def test_drawn_feedback_resistor_matches_the_design_point(built):
    _, gds_layout, drawn, placements = built
    cell = placements["rf"].cell
    bodies = region(gds_layout, POLYRES, drawn.parts["rf"].bbox)
    sizes = sorted(tuple(sorted((poly.bbox().width(), poly.bbox().height()))) for poly in bodies.each())
    assert sizes == [(cell.width, cell.length)] * (cell.units + 2)


def test_drawn_coupling_capacitor_matches_the_design_point(built):
    _, gds_layout, drawn, placements = built
    cell = placements["cc"].cell
    units = region(gds_layout, MIM, drawn.parts["cc"].bbox)
    sizes = sorted((poly.bbox().width(), poly.bbox().height()) for poly in units.each())
    assert sizes == [(cell.width, cell.length)] * (cell.rows * cell.columns)


def test_every_device_of_the_design_point_is_drawn(built):
    _, _, drawn, placements = built
    drawn_roles = {role.rsplit("_", 1)[0] if role[-1].isdigit() else role for role in drawn.parts}
    assert drawn_roles == set(placements)
    for role, placement in placements.items():
        copies = [name for name in drawn.parts if name == role or re.fullmatch(rf"{role}_\d+", name)]
        assert len(copies) == placement.count, role


# NETLISTS

def test_no_netlist_multiplies_a_subcircuit():
    text = design.render(design.load())
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert instances
    assert not [line for line in instances if re.search(r"(?i)(?<![a-z_])m\s*=", line)]


def test_repeated_device_is_drawn_once_per_instance(built):
    _, _, drawn, placements = built
    count = placements["core_k"].count
    assert count > 1
    assert [name for name in drawn.parts if name.startswith("core_k")] == [f"core_k_{i}" for i in range(1, count + 1)]


# DESIGN POINT ERRORS

def design_text():
    return (ROOT / "design" / "lna.toml").read_text()


def test_design_point_without_a_size_fails_with_its_device(tmp_path, capsys):
    text = design_text()
    start = text.index("[device.cc]")
    cut = text.index("width = 12000\n", start)
    path = tmp_path / "lna.toml"
    path.write_text(text[:cut] + text[cut + len("width = 12000\n"):])
    with pytest.raises(SystemExit) as exit_info:
        layout.main(["--design", str(path), "--build", str(tmp_path / "build")])
    assert exit_info.value.code == 1
    error = capsys.readouterr().err
    assert "device.cc" in error and "width" in error


def test_design_point_with_a_garbled_size_fails_with_its_device(tmp_path, capsys):
    text = design_text()
    start = text.index("[device.rf]")
    length = f"length = {design.load()['rf'].cell.length}"
    cut = text.index(length, start)
    path = tmp_path / "lna.toml"
    path.write_text(text[:cut] + 'length = "long"' + text[cut + len(length):])
    with pytest.raises(SystemExit) as exit_info:
        layout.main(["--design", str(path), "--build", str(tmp_path / "build")])
    assert exit_info.value.code == 1
    error = capsys.readouterr().err
    assert "device.rf" in error and "long" in error


def test_design_point_without_a_device_fails(tmp_path, capsys):
    data = tomllib.loads(design_text())
    del data["device"]["decap"]
    with pytest.raises(design.DesignError, match="decap"):
        layout.draw(design.parse(data))


def test_placements_without_a_device_fail_in_the_generator():
    placements = design.load()
    del placements["m3"]
    with pytest.raises(LayoutError, match="m3"):
        layout.draw(placements)


@pytest.mark.parametrize("columns", [3, 8])
def test_vdd_trunk_stays_right_of_rb3_whatever_the_width_of_cc(columns):
    placements = design.load()
    cc = placements["cc"].cell
    placements["cc"] = design.Placement(type(cc)(cc.width, cc.length, cc.rows, columns, cc.space))
    drawn = layout.draw(placements)
    rb3_right = drawn.parts["rb3"].bbox[2] + layout.RING_CLEARANCE + layout.RING
    trunk_left = drawn.extent[2] - layout.BAND_GAP - layout.RAIL
    assert rb3_right + layout.BAND_GAP <= trunk_left


@pytest.mark.parametrize("columns", [3, 7, 8])
def test_vdd_trunk_stays_right_of_the_decoupling_array_whatever_the_width_of_cc(columns):
    placements = design.load()
    cc = placements["cc"].cell
    placements["cc"] = design.Placement(type(cc)(cc.width, cc.length, cc.rows, columns, cc.space))
    drawn = layout.draw(placements)
    trunk_left = drawn.extent[2] - layout.BAND_GAP - layout.RAIL
    assert drawn.parts["decap"].bbox[2] + layout.BAND_GAP <= trunk_left


# The first crossing round's point, whose bias core of four fingers at 200 nm put a PG drop of the NMOS row within
# 570 nm of an NG drop of the PMOS row at the fixed offset. It had no silicided share, and takes the present one.
ROUND_ONE_CROSSINGS = {"m1": 66, "m2": 87, "m3": 39, "p1": 64, "p2": 10, "rf": 8900, "cc": 8, "cg1": 2,
                       "core_length": 200, "core_ratio": 3, "core_fingers": 4, "core_p_fingers": 4,
                       "bias_p_fingers": 2, "p_length": 300, "rb": 1600, "rsil": 9600}


def test_pmos_row_of_the_bias_moves_clear_of_the_nmos_drops():
    drawn = layout.draw(sizing.placements(ROUND_ONE_CROSSINGS))
    nmos = [drawn.parts[role] for role in ("core_n", "bias_n")]
    pmos = [drawn.parts[role] for role in layout.BIAS_PMOS]
    for low in nmos:
        for high in pmos:
            for net, x in layout.drop_points(high):
                for other, other_x in layout.drop_points(low):
                    assert net == other or abs(x - other_x) >= layout.DROP + 300


# The best point of the third closure round of the sizing search. It failed to draw while the X label took its x from
# the last resistor end that the generator had read, which lay past the end of X's spine for a core this wide. It had
# no silicided share, and takes the present one.
ROUND_THREE = {"m1": 61, "m2": 86, "m3": 38, "p1": 64, "p2": 10, "rf": 8900, "cc": 7, "cg1": 4, "core_length": 300,
               "core_ratio": 3, "core_fingers": 32, "core_p_fingers": 6, "bias_p_fingers": 2, "p_length": 300,
               "rb": 1600, "rsil": 9600}


def test_third_closure_round_point_draws_with_x_named_where_its_spine_starts():
    drawn = layout.draw(sizing.placements(ROUND_THREE))
    riser = layout.x_riser(drawn)
    (label,) = [lab for lab in drawn.cell.labels if lab.text == "X"]
    assert label.x1 == riser + layout.SIGNAL // 2


# G3 JUMPER

def test_cc_plate_reaches_g3_only_through_a_topmetal2_jumper(built):
    _, _, drawn, _ = built
    plate = drawn.parts["cc"].port("PLUS")
    topmetal1 = [b for b in drawn.cell.boxes if b.layer == "m6"]
    jumper = [b for b in drawn.cell.boxes if b.layer == "m7"]
    vias = [b for b in drawn.cell.boxes if b.layer == "via6"]
    assert len(jumper) == 1 and len(vias) == 2
    inside = [v for v in vias if plate.x1 <= v.x1 and v.x2 <= plate.x2 and plate.y1 <= v.y1 and v.y2 <= plate.y2]
    assert len(inside) == 1
    pad = [b for b in topmetal1 if b is not plate and b.x1 <= vias[0].x1 and vias[0].x2 <= b.x2
           and b.y1 <= vias[0].y1 and vias[0].y2 <= b.y2]
    assert pad and plate.y1 - pad[0].y2 >= 1640          # TM1.b between the pad and the plate
    assert not [b for b in topmetal1 if b.x1 < pad[0].x2 and pad[0].x1 < b.x2 and pad[0].y2 < b.y2 and b.y1 < plate.y1]


# RING TIES

def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def test_each_tied_ring_meets_its_neighbour_by_a_metal1_bridge_clear_of_other_metal1(built):
    _, _, drawn, _ = built
    metal1 = [(b.x1, b.y1, b.x2, b.y2) for b in drawn.cell.boxes if b.layer == "m1"]
    bridges = metal1[-len(layout.RING_TIES):]
    for bridge in bridges:
        rings = [sides for sides in drawn.rings if any(touches(bridge, side) for side in sides)]
        assert len(rings) == 2
        allowed = {tuple(side) for sides in rings for side in sides} | {bridge}
        grown = (bridge[0] - tech.rule("m1_space") + 1, bridge[1] - tech.rule("m1_space") + 1,
                 bridge[2] + tech.rule("m1_space") - 1, bridge[3] + tech.rule("m1_space") - 1)
        assert not [box for box in metal1 if box not in allowed and touches(box, grown)]


def test_ring_bridge_keeps_clear_of_metal1_in_the_gap_and_fails_where_the_gap_is_full():
    block = layout.Block(layout.Cell("gap"))
    lower = layout.draw_ring(block.cell, (0, 0, 10000, 2000), "ptap", 300)
    upper = layout.draw_ring(block.cell, (0, 3800, 10000, 6000), "ptap", 300)
    middle = layout.ring_bridge(block, upper, lower)
    assert middle[1] == lower[1][3] and middle[3] == upper[0][1]
    block.paint("m1", middle[0], 2700, middle[2], 2900)
    moved = layout.ring_bridge(block, upper, lower)
    assert moved[2] <= middle[0] - tech.rule("m1_space") or moved[0] >= middle[2] + tech.rule("m1_space")
    block.paint("m1", -300, 2700, 10300, 2900)
    assert layout.ring_bridge(block, upper, lower) is None


def test_ring_bridge_reaches_an_enclosing_ring_across_its_nearest_gap():
    block = layout.Block(layout.Cell("enclosed"))
    outer = layout.draw_ring(block.cell, (0, 0, 20000, 20000), "ptap", 300)
    inner = layout.draw_ring(block.cell, (12000, 5000, 18000, 15000), "ptap", 300)
    bridge = layout.ring_bridge(block, inner, outer)
    assert bridge[0] == inner[3][2] and bridge[2] == outer[3][0]     # out of the right side, the narrowest gap
    assert 5000 < bridge[1] < bridge[3] < 15000


def test_supply_line_width_follows_the_current_density_table():
    assert tech.line_width("m2", 12) == 6000
    assert tech.line_width("m1", 12) == 12000
    assert tech.line_width("m6", 12) == 800
    assert tech.line_width("m2", 12.001) == 6005
    assert layout.RAIL >= tech.line_width("m2", layout.SUPPLY_MA)


def test_output_drain_vias_carry_the_supply_current(built):
    _, gds_layout, drawn, _ = built
    drain = drawn.parts["m2"].port("D")
    needed = layout.SUPPLY_MA / tech.CURRENT_PER_CUT["via2"]
    assert cuts(gds_layout, VIA2, (drain.x1, drain.y1, drain.x2, drain.y2)) >= needed


def test_supply_line_width_of_an_unknown_layer_fails():
    with pytest.raises(KeyError):
        tech.line_width("poly", 1)


# SUPPLY DECOUPLING

def test_decoupling_return_lands_on_either_side_of_the_vss_port_clear_of_rs_return(built):
    _, _, drawn, _ = built
    port_x = layout.vss_port_x(drawn)
    landings = [b for b in drawn.cell.boxes if b.layer == "via5" and b.y2 <= layout.RAIL]
    assert len(landings) == 2
    left, right = sorted(landings, key=lambda b: b.x1)
    clear = layout.SIGNAL // 2 + layout.WIDE_SPACE
    assert left.x2 < port_x - clear and right.x1 > port_x + clear
    assert (port_x - clear) - left.x2 == right.x1 - (port_x + clear)


def test_decoupling_feed_meets_the_top_rail_at_the_vdd_port_along_the_spine_and_at_cg2_alone(built):
    _, _, drawn, placements = built
    spine = drawn.parts["decap"].placed(placements["decap"].cell.spine())
    port = {lab.text: lab for lab in drawn.cell.labels if lab.port}["VDD"]
    plate = drawn.parts["cg2"].bbox
    over_rail = [b for b in drawn.cell.boxes if b.layer in ("via4", "via5") and b.y1 < port.y2 and port.y1 < b.y2
                 and b.x1 >= spine.x1]
    assert {b.layer for b in over_rail} == {"via4", "via5"}
    for via in over_rail:
        assert (spine.x1 < via.x1 and via.x2 < spine.x2 or port.x1 < via.x1 and via.x2 < port.x2
                or plate[0] < via.x1 and via.x2 < plate[2] and via.layer == "via4")
    for layer in ("m5", "m6"):
        feed = [b for b in drawn.cell.boxes if b.layer == layer and (b.y1, b.y2) == (port.y1, port.y2)]
        assert any(b.x1 == spine.x1 and b.x2 == port.x2 for b in feed)


def test_spine_placed_from_the_array_is_the_drawn_spine_of_the_turned_part(built):
    _, _, drawn, placements = built
    spine = drawn.parts["decap"].placed(placements["decap"].cell.spine())
    assert drawn.parts["decap"].orientation == "MX"
    assert [b for b in drawn.parts["decap"].boxes if b.layer == "m4" and (b.x1, b.y1, b.x2, b.y2) ==
            (spine.x1, spine.y1, spine.x2, spine.y2)]
    assert spine.y1 == drawn.parts["decap"].port("VDD").y1


# PICTURE

def test_picture_has_the_width_asked_for(built, tmp_path):
    gds = built[0]
    png = picture.draw(gds, "lna", tmp_path / "lna.png", width=300)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(png.read_bytes()[16:20], "big") == 300


def test_picture_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="no layout"):
        picture.draw(tmp_path / "none.gds", "lna", tmp_path / "lna.png")


def test_picture_of_a_missing_cell_fails(built, tmp_path):
    with pytest.raises(picture.PictureError, match="no cell"):
        picture.draw(built[0], "nocell", tmp_path / "lna.png")


# FAULT PATCHES

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_fault_patch_applies_to_the_sources_and_says_it_is_deliberate(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug:")
    targets = {line[6:].strip() for line in patch.read_text().splitlines() if line.startswith("+++ b/")}
    assert targets
    for target in targets:
        copy = tmp_path / target
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_bytes((ROOT / target).read_bytes())
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_fault_lists_name_every_patch():
    named = set()
    for name in ("lna", "primitives"):
        config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        named |= {fault["patch"] for fault in config.get("fault", [])}
    assert named == {f"tests/faults/{path.name}" for path in FAULTS}
