import os
import stat

import pytest

from locwell import magic
from locwell.magic import Cell, LayoutError, MagicError


def small_cell(name="unit"):
    cell = Cell(name)
    cell.paint("m1", 0, 0, 1000, 400)
    cell.label("A", "m1", 0, 0, 1000, 400)
    return cell


# GEOMETRY

def test_grid_step_passes():
    Cell("c").paint("m1", 0, 0, 1005, 400)


def test_just_off_grid_fails():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        Cell("c").paint("m1", 0, 0, 1002, 400)


@pytest.mark.parametrize("box", [(0, 0, 0, 400), (0, 0, 1000, 0), (0, 0, -5, 400), (10, 10, 5, 400)])
def test_zero_or_negative_size_fails(box):
    with pytest.raises(LayoutError, match="zero or negative"):
        Cell("c").paint("m1", *box)


def test_float_coordinate_fails():
    with pytest.raises(LayoutError, match="whole number"):
        Cell("c").paint("m1", 0, 0, 0.5, 400)


def test_unknown_layer_fails():
    with pytest.raises(LayoutError, match="unknown layer"):
        Cell("c").paint("metal9", 0, 0, 100, 100)


def test_label_off_metal_fails():
    cell = Cell("c")
    cell.paint("poly", 0, 0, 500, 500)
    with pytest.raises(LayoutError, match="must sit on metal"):
        cell.label("G", "poly", 0, 0, 500, 500)


def test_label_outside_drawn_metal_fails():
    cell = small_cell()
    with pytest.raises(LayoutError, match="not on drawn m2"):
        cell.label("B", "m2", 0, 0, 100, 100)
    with pytest.raises(LayoutError, match="not on drawn m1"):
        cell.label("B", "m1", 900, 0, 1005, 400)


def test_port_labelled_twice_fails():
    cell = small_cell()
    with pytest.raises(LayoutError, match="labelled twice"):
        cell.label("A", "m1", 0, 0, 100, 100)


def test_layer_added_after_magic_must_be_known():
    with pytest.raises(LayoutError, match="not a layer added after Magic"):
        Cell("c").gds_paint("SalBlock", 0, 0, 500, 500)


@pytest.mark.parametrize("box,message", [((0, 0, 502, 500), "off the 5 nm grid"), ((0, 0, 0, 500), "zero or negative")])
def test_bad_box_added_after_magic(box, message):
    with pytest.raises(LayoutError, match=message):
        Cell("c").gds_paint("EXTBlock", *box)


def test_placed_cell_keeps_its_added_boxes():
    inner = small_cell("inner")
    inner.gds_paint("EXTBlock", 0, 0, 500, 500)
    outer = Cell("outer")
    outer.place(inner, 1000, 0, ports=False)
    assert [(b.layer, b.x1, b.x2) for b in outer.gds_boxes] == [("EXTBlock", 1000, 1500)]


def test_ports_are_numbered_in_label_order():
    cell = small_cell()
    cell.paint("m2", 0, 0, 1000, 400)
    cell.label("Z", "m2", 0, 0, 1000, 400)
    script = cell.script("out", "out.gds")
    assert script.index("label A c m1") < script.index("port make 1") < script.index("label Z c m2")
    assert "port make 2" in script
    assert script.index("gds write") < script.index("save")


# RUNNING MAGIC

def fake_magic(folder, body):
    path = folder / "magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError, match="not on PATH"):
        small_cell().build(tmp_path / "build")


def test_magic_that_writes_no_gds_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path, "exit 0")) + os.pathsep + os.environ["PATH"])
    with pytest.raises(MagicError, match="wrote no GDS"):
        small_cell().build(tmp_path / "build")


def test_magic_that_exits_non_zero_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path, "exit 3")) + os.pathsep + os.environ["PATH"])
    with pytest.raises(MagicError, match="exited 3"):
        small_cell().build(tmp_path / "build")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(MagicError, match="nokit"):
        small_cell().build(tmp_path / "build", kit="nokit")


def test_empty_cell_fails(tmp_path):
    with pytest.raises(LayoutError, match="nothing drawn"):
        Cell("empty").build(tmp_path / "build")


def test_real_magic_writes_gds_and_mag(tmp_path):
    import klayout.db as db

    gds = small_cell("writer_probe").build(tmp_path)
    assert (tmp_path / "mag" / "writer_probe.mag").is_file()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "writer_probe"
    metal1 = layout.layer(8, 0)
    assert top.bbox_per_layer(metal1) == db.Box(0, 0, 1000, 400)


def test_real_magic_output_gains_the_added_layer(tmp_path):
    import klayout.db as db

    cell = small_cell("added_probe")
    cell.gds_paint("EXTBlock", 100, 100, 600, 300)
    gds = cell.build(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.top_cell().bbox_per_layer(layout.layer(111, 0)) == db.Box(100, 100, 600, 300)
    assert layout.top_cell().bbox_per_layer(layout.layer(8, 0)) == db.Box(0, 0, 1000, 400)


def written_gds(path, name, dbu=0.001):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = dbu
    layout.create_cell(name)
    layout.write(str(path))
    return path


def test_added_layer_needs_the_cell_in_the_gds(tmp_path):
    cell = small_cell("wanted")
    cell.gds_paint("EXTBlock", 0, 0, 500, 500)
    with pytest.raises(MagicError, match="no cell 'wanted'"):
        cell.add_gds_boxes(written_gds(tmp_path / "other.gds", "other"))


def test_added_layer_needs_a_whole_nm_unit(tmp_path):
    cell = small_cell("coarse")
    cell.gds_paint("EXTBlock", 0, 0, 500, 500)
    with pytest.raises(MagicError, match="not a whole part of 1 nm"):
        cell.add_gds_boxes(written_gds(tmp_path / "coarse.gds", "coarse", dbu=0.003))


def test_rc_file_of_the_kit():
    assert magic.magic_rc().name == "ihp-sg13g2.magicrc"


def test_unset_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT"):
        small_cell().build(tmp_path / "build")
