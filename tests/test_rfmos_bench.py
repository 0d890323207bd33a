import math
import re

import pytest

from locwell import rfmos_post, spice, tech
from locwell.lna import benches
from locwell.lna.figures import FigureError
from locwell.magic import ROOT, pdk_root
from locwell.primitives import catalog

CASES = ROOT / "tests" / "cases"
KIT = pdk_root() / tech.KIT / "libs.tech"
CONT_SPACE = 180      # Cnt.b, the pitch at which Magic fills a contact row less the contact


def device():
    return next(cell for cell in catalog.RF_TRANSISTORS if cell.name == "rf_nmos_w5_nf50")


# KIT FIGURES

def itf(kind, name, key):
    """A figure of a conductor or via of the kit's typical interconnect file, sg13g2_typ.itf."""
    text = (KIT / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    block = re.search(rf"^{kind}\s+{name}\s*\{{([^}}]*)\}}", text, re.MULTILINE)
    return float(re.search(rf"\b{key}=([-+.\deE]+)", block.group(1)).group(1))


def model_rint():
    """RINT of the kit's sg13g2_lv_nmos_psp, in ohm m2: the gate resistance of a finger is RINT over its area."""
    text = (KIT / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()
    card = text.split(".model sg13g2_lv_nmos_psp ")[1].split(".model")[0]
    return float(re.search(r"\brint\s*=\s*([-+.\deE]+)", card).group(1))


def drawn_gate_ohms(transistor):
    """The hand value of the drawn cell's gate network, from its labelled strap to the channel, with the strap fed
    along its height as the LNA feeds it. Each Metal1 bar over a row of poly contacts is fed from that strap alone and
    carries its share of every finger's current, so a segment counts with the square of the share of fingers beyond
    it, and the bar's row of contacts is in series. A finger contacted at one end takes its endcap and a third of the
    finger along the channel; one contacted at both ends takes half an endcap and a twelfth."""
    cell = transistor.draw()
    metal1, poly, contact = itf("CONDUCTOR", "Metal1", "RPSQ"), itf("CONDUCTOR", "GatPoly", "RPSQ"), \
        itf("VIA", "Cont", "RPV")
    rows = [b for b in cell.boxes if b.layer == "pc"]
    row = rows[0]
    fingers = sorted((b for b in cell.boxes if b.layer == "poly" and b.x2 - b.x1 == transistor.length
                      and row.x1 <= b.x1 and b.x2 <= row.x2), key=lambda b: b.x1)
    bar = next(b for b in cell.boxes if b.layer == "m1" and b.x1 <= row.x1 and b.x2 >= row.x2
               and b.y1 <= row.y1 and b.y2 >= row.y2)
    strap = next(label for label in cell.labels if label.text == "G")
    count = len(fingers)
    centres = [(b.x1 + b.x2) / 2 for b in fingers]
    width = bar.y2 - bar.y1
    lead = metal1 * (centres[0] - (strap.x1 + strap.x2) / 2) / width
    segment = metal1 * (centres[1] - centres[0]) / width
    contacts = (row.x2 - row.x1 - tech.rule("cont_size")) // (tech.rule("cont_size") + CONT_SPACE) + 1
    one_bar = lead + segment * sum(k * k for k in range(1, count)) / count ** 2 + contact / contacts
    endcap = poly * tech.rule("poly_endcap") / transistor.length
    channel = poly * transistor.width / transistor.length
    if len(rows) == 2:
        return one_bar / 2 + (endcap / 2 + channel / 12) / count
    return one_bar + (endcap + channel / 3) / count


def model_gate_ohms(transistor):
    return model_rint() / (transistor.width * 1e-9 * transistor.length * 1e-9) / transistor.fingers


# BENCHES ON STAND-INS

@pytest.fixture(scope="module")
def drawn_gate(tmp_path_factory):
    """Both benches on the cell's schematic behind the hand value of its drawn gate network."""
    ohms = drawn_gate_ohms(device())
    cells = f".param rgate={ohms:.6g}\n" + (CASES / "rfmos_gate_resistor.spice").read_text()
    folder = tmp_path_factory.mktemp("drawn_gate")
    ft = benches.run("rfmos", cells, folder / "ft", ["ft_ghz"], models=spice.model_lines())["ft_ghz"]
    benches.run("rfmos_twoport", cells, folder / "twoport", models=spice.model_lines())
    return ohms, ft * 1e9, rfmos_post.read(folder / "twoport"), rfmos_post.figures(folder / "twoport")


def test_drawn_gate_network_by_hand():
    # one bar of 5.14 ohm on the source side, and 50 fingers of 9.69 + 89.7 ohm
    assert drawn_gate_ohms(device()) == pytest.approx(7.13, abs=0.01)
    assert model_gate_ohms(device()) == pytest.approx(0.401, abs=0.001)


def test_input_resistance_is_the_gate_network_and_the_models_own(drawn_gate):
    ohms, _, _, found = drawn_gate
    assert found["rin_1g_ohm"] == pytest.approx(ohms + model_gate_ohms(device()), rel=0.01)


def test_y_parameters_give_the_ft_of_the_ft_bench(drawn_gate):
    _, ft, (frequencies, points), _ = drawn_gate
    gains = [abs(y21 / y11) for y11, _, y21, _ in points]
    index = next(k for k, gain in enumerate(gains) if gain <= 1)
    fraction = math.log(gains[index - 1]) / math.log(gains[index - 1] / gains[index])
    crossing = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** fraction
    assert crossing == pytest.approx(ft, rel=0.01)


def test_fmax_agrees_with_ft_the_gate_resistance_and_cgd(drawn_gate):
    _, ft, (frequencies, points), found = drawn_gate
    index = frequencies.index(next(f for f in frequencies if abs(f - 1e9) < 1))
    _, y12, _, y22 = points[index]
    cgd = -y12.imag / (2 * math.pi * frequencies[index])
    gate = found["rin_1g_ohm"]
    hand = ft / (2 * math.sqrt(gate * (y22.real + 2 * math.pi * ft * cgd)))
    assert found["fmax_ghz"] * 1e9 == pytest.approx(hand, rel=0.1)


def test_deck_reads_the_y_parameters_of_a_conductance_two_port(tmp_path):
    benches.run("rfmos_twoport", (CASES / "rfmos_conductances.spice").read_text(), tmp_path)
    _, points = rfmos_post.read(tmp_path)
    for found in points:
        assert found == pytest.approx((1e-3, 0, 40e-3, 2.5e-3), abs=1e-8)


def test_a_two_port_whose_u_never_falls_to_one_fails_the_run(tmp_path):
    benches.run("rfmos_twoport", (CASES / "rfmos_conductances.spice").read_text(), tmp_path)
    with pytest.raises(FigureError, match="U is still 160 at 1000 GHz"):
        rfmos_post.figures(tmp_path)
