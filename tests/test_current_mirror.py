from fractions import Fraction

import pytest

from locwell import build, tech
from locwell.magic import LayoutError
from locwell.primitives import catalog
from locwell.primitives.current_mirror import CurrentMirror
from locwell.primitives.rf_transistor import VIA


def boxes(cell, layer):
    return sorted((b for b in cell.boxes if b.layer == layer), key=lambda b: (b.x1, b.y1))


# PARAMETERS

@pytest.mark.parametrize("ref_fingers,message", [(0, "at least 2"), (-2, "at least 2"), (3, "odd"), (2.0, "integer")])
def test_bad_reference_fingers(ref_fingers, message):
    with pytest.raises(LayoutError, match=message):
        CurrentMirror("n", 1000, 500, ref_fingers, 2).check()


@pytest.mark.parametrize("ratio,message", [
    (0, "positive"), (-1, "positive"), (1.5, "integer or fraction"),
    (Fraction(3, 2), "even whole number"), (Fraction(1, 3), "even whole number"),
])
def test_ratio_the_grid_cannot_make(ratio, message):
    with pytest.raises(LayoutError, match=message):
        CurrentMirror("n", 1000, 500, 2, ratio).check()


def test_fractional_ratio_the_grid_can_make():
    mirror = CurrentMirror("n", 1000, 500, 4, Fraction(3, 2))
    mirror.check()
    assert mirror.out_fingers == 6
    assert mirror.name == "mirror_nmos_w1_l0p5_nf4_x1p5"


@pytest.mark.parametrize("width,ok", [(420, True), (415, False)])
def test_finger_width_from_the_grid(width, ok):
    mirror = CurrentMirror("p", width, 500, 2, 1)
    if ok:
        mirror.check()
    else:
        with pytest.raises(LayoutError, match="too narrow"):
            mirror.check()


# PATTERN

@pytest.mark.parametrize("ref_fingers,ratio,pattern", [
    (2, 1, "RO"), (2, 2, "ORO"), (2, 3, "OROO"), (4, 1, "ORRO"), (4, Fraction(3, 2), "ORORO"),
    (2, 4, "OOROO"), (6, 1, "ORRORO"), (8, 2, "OROOROOROORO"),
])
def test_reference_pairs_spread_over_the_row(ref_fingers, ratio, pattern):
    assert "".join(CurrentMirror("n", 1000, 500, ref_fingers, ratio).pattern()) == pattern


@pytest.mark.parametrize("mirror", catalog.CURRENT_MIRRORS, ids=lambda m: m.name)
def test_catalog_mirrors_count_their_fingers_and_are_symmetric(mirror):
    pattern = mirror.pattern()
    assert 2 * pattern.count("R") == mirror.ref_fingers
    assert 2 * pattern.count("O") == mirror.out_fingers
    assert pattern == pattern[::-1]


# DRAWN

def test_reference_drains_land_on_the_gate_bar():
    mirror = CurrentMirror("n", 1000, 500, 2, 2)
    cell = mirror.draw()
    bar = [b for b in boxes(cell, "m1") if b.x2 - b.x1 > 2000 and b.y1 > 1000][0]
    vias = [b for b in boxes(cell, "via1") if b.y1 == bar.y1]
    assert len(vias) == mirror.ref_fingers // 2
    pads = [b for b in boxes(cell, "m1") if b.x2 - b.x1 == VIA + 2 * tech.rule("via1_endcap") and b.y1 > 0]
    assert len(pads) == len(vias)
    columns_top = max(b.y2 for b in boxes(cell, "m1") if b.x2 - b.x1 == 240 and b.y1 == 20)
    assert min(p.y1 for p in pads) - columns_top >= tech.rule("m1_space")
    assert all(bar.y1 - p.y1 == tech.rule("via1_endcap") for p in pads)


def test_reference_columns_stay_clear_of_the_output_bus():
    cell = CurrentMirror("p", 1000, 500, 2, 2).draw()
    bus = [lab for lab in cell.labels if lab.text == "OUT"][0]
    short = [b for b in boxes(cell, "m2") if b.x2 - b.x1 == 240 and b.y2 < bus.y1]
    assert short
    assert bus.y1 - max(b.y2 for b in short) >= tech.rule("m2_space")


def test_ports_and_schematic():
    mirror = CurrentMirror("p", 4000, 300, 2, 16)
    assert mirror.draw().ports() == mirror.ports == ["OUT", "REF", "S", "B"]
    text = build.schematic(mirror)
    assert "XM1 REF REF S B sg13_lv_pmos w=8u l=0.3u ng=2" in text
    assert "XM2 OUT REF S B sg13_lv_pmos w=128u l=0.3u ng=32" in text


def test_extracted_form_gives_each_side_its_fingers():
    # 0.38 um of diffusion between gates at L = 0.3 um too, half to each finger of 4 um: 4 x 0.19 and 4 + 0.38
    text = build.schematic(CurrentMirror("p", 4000, 300, 2, 16), extracted=True)
    assert "XM1 REF REF S B sg13_lv_pmos w=4u l=0.3u ng=1 m=2 as=0.76p ad=0.76p ps=4.38u pd=4.38u pre_layout=0" in text
    assert "XM2 OUT REF S B sg13_lv_pmos w=4u l=0.3u ng=1 m=32 as=0.76p" in text
