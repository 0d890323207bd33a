import pytest

from locwell import spice
from locwell.lna import design, headroom
from locwell.lna.headroom import Device, HeadroomError
from locwell.lna.netlist import NetlistError

# A two-transistor stand-in: an n-channel pair on the nets of M1 and M2, drawn once as the schematic does it and
# once as Magic extracts it, a finger an element and some with drain and source swapped.
SCHEMATIC = """.subckt rf_n D G S B
XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=2
.ends rf_n
.subckt rf_p D G S B
XM1 D G S B sg13_lv_pmos w=2u l=0.3u ng=1
.ends rf_p
.subckt lna IN OUT VDD VSS
XM1 X IN VSS VSS rf_n
XM2 OUT IN VSS VSS rf_n
XP1 X PG VDD VDD rf_p
.ends lna
"""
EXTRACTED = """.subckt lna IN OUT VDD VSS
X0 x__label0xt1 IN__label1xt0 VSS__label2xt0 VSS__label2xt1 sg13_lv_nmos w=2u l=0.13u pre_layout=0
X1 VSS__label2xt2 IN__label1xt1 x__label0xt2 VSS__label2xt1 sg13_lv_nmos w=2u l=0.13u pre_layout=0
X2 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
X3 VSS IN OUT VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
X4 VDD pg x VDD sg13_lv_pmos w=2u l=0.3u pre_layout=0
C0 x VSS 1f
.ends lna
"""


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def placed(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    return headroom.assign(headroom.roles(written(tmp_path, "schematic.spice", schematic)),
                           headroom.devices(written(tmp_path, "extracted.spice", extracted)))


def device(path, model="sg13_lv_nmos"):
    return Device(path, model, "D", "G", "S", 0.13e-6, 1)


# HEADROOM OF ONE FINGER

@pytest.mark.parametrize("vds,vdsat,expected", [(0.5, 0.2, 0.3), (-0.5, -0.2, 0.3), (0.6, 0.45, 0.15)])
def test_headroom_is_vds_less_vdsat_for_either_kind(vds, vdsat, expected):
    assert headroom.headroom(vds, vdsat) == pytest.approx(expected, abs=1e-12)


def test_finger_just_out_of_saturation_reads_below_zero():
    assert headroom.headroom(0.2, 0.2005) == pytest.approx(-0.0005, abs=1e-12)


# LEAST OVER FINGERS AND OVER ROLES

@pytest.mark.parametrize("values", [{"m1": 0.12, "p1": 0.08}, {"p1": 0.08, "m1": 0.12}])
def test_least_is_the_smaller_in_either_order(values):
    assert headroom.least(values) == ("p1", 0.08)


def test_least_of_nothing_fails():
    with pytest.raises(HeadroomError, match="no headroom"):
        headroom.least({})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_role_takes_its_worst_finger_in_either_order(order):
    fingers = [device("x0"), device("x1")]
    points = {fingers[0]: (0.40, 0.20), fingers[1]: (0.25, 0.20)}
    roles = {"m1": [fingers[index] for index in order]}
    assert headroom.by_role(roles, points) == {"m1": pytest.approx(0.05, abs=1e-12)}


def test_role_with_one_finger_past_zero_reads_below_zero():
    fingers = [device("x0"), device("x1")]
    points = {fingers[0]: (0.40, 0.20), fingers[1]: (0.1999, 0.20)}
    assert headroom.by_role({"m1": fingers}, points)["m1"] == pytest.approx(-0.0001, abs=1e-12)


# ROLES OF THE EXTRACTED FINGERS

def test_extracted_fingers_take_the_schematic_roles_whichever_way_round(tmp_path):
    found = placed(tmp_path)
    assert {role: sorted(d.path for d in devices) for role, devices in found.items()} == {
        "m1": ["x0", "x1"], "m2": ["x2", "x3"], "p1": ["x4"]}


def test_gate_capacitor_with_drain_and_source_on_pieces_of_one_net_is_no_transistor():
    assert headroom.capacitor(Device("xdecap.m1", "sg13_lv_nmos", "VSS__12", "g1", "vss__3", 1e-6, 80))
    assert not headroom.capacitor(Device("xm2.m1", "sg13_lv_nmos", "OUT__1", "IN", "VSS__2", 0.13e-6, 87))


def test_lna_schematic_names_the_sizing_roles(tmp_path):
    path = written(tmp_path, "lna.spice", design.render(design.load()))
    names = {name for name, _ in headroom.roles(path).values()}
    assert names == {"m1", "p1", "m2", "m3", "p2", "core_p_ref", "core_p_out", "core_n", "core_k", "bias_n", "bias_p",
                     *headroom.START_UP}


def test_finger_that_fits_no_role_fails(tmp_path):
    with pytest.raises(HeadroomError, match="fits no transistor"):
        placed(tmp_path, EXTRACTED.replace("X4 VDD pg x VDD", "X4 VDD pg2 x VDD"))


def test_missing_finger_fails(tmp_path):
    with pytest.raises(HeadroomError, match="m2 has 1 fingers in the extraction and 2"):
        placed(tmp_path, EXTRACTED.replace("X3 VSS IN OUT VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0\n", ""))


def test_two_roles_on_the_same_nets_fail(tmp_path):
    with pytest.raises(HeadroomError, match="cannot tell them apart"):
        placed(tmp_path, schematic=SCHEMATIC.replace("XM2 OUT IN VSS", "XM2 X IN VSS"))


def test_transistor_without_a_length_fails(tmp_path):
    with pytest.raises(NetlistError, match="no length"):
        placed(tmp_path, EXTRACTED.replace("w=2u l=0.3u", "w=2u"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        headroom.devices(tmp_path / "none.spice")


# OPERATING POINT READING

def log(*pairs):
    return "".join(f"d{index}_vds = {vds}\nd{index}_vdss = {vdss}\n" for index, (vds, vdss) in enumerate(pairs))


def test_printed_operating_point_is_read_in_order():
    assert headroom.read_log(log((0.5, 0.2), (0.4, 0.1)), 2) == [(0.5, 0.2), (0.4, 0.1)]


def test_missing_operating_point_fails():
    with pytest.raises(HeadroomError, match="no operating point"):
        headroom.read_log(log((0.5, 0.2)), 2)


@pytest.mark.parametrize("text,message", [
    ("d0_vds = nan\nd0_vdss = 0.1\n", "not finite"),
    ("d0_vds = 0.5V\nd0_vdss = 0.1\n", "not a number"),
    ("d0_vds = 0.5\nd0_vds = 0.5\nd0_vdss = 0.1\n", "printed twice"),
])
def test_garbled_operating_point_fails(text, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.read_log(text, 1)


def test_command_without_a_netlist_exits_with_an_error(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert headroom.main([str(tmp_path / "lna.spice")]) == 2


def test_operating_point_that_fails_fails_the_command(tmp_path, capsys):
    schematic = written(tmp_path, "schematic.spice", SCHEMATIC)
    # A netlist whose devices have no models, so ngspice stops before the operating point
    header = written(tmp_path, "header.spice", ".param vdd=1.2\n")
    spice.write_spiceinit(tmp_path)
    code = headroom.main([str(schematic), "--netlist", str(written(tmp_path, "x.spice", EXTRACTED)),
                          "--header", str(header), "--folder", str(tmp_path)])
    assert code == 1
    assert "headroom:" in capsys.readouterr().err


# SECOND SIMULATION
# On the schematic, the command's Vds less Vdsat against PSP's own saturation margin (vsat) of the same device.

VSAT_DECK = """PSP saturation margin of each LNA transistor
{models}
.temp 27
.param vdd=1.2
.include "{netlist}"
{fixture}
.control
op
{prints}
.endc
.end
"""


def test_headroom_agrees_with_the_models_own_margin_on_the_schematic(tmp_path):
    netlist = written(tmp_path, "lna.spice", design.render(design.load()))
    header = written(tmp_path, "header.spice", spice.model_lines() + "\n.temp 27\n.param vdd=1.2\n")
    folder = tmp_path / "headroom"
    spice.write_spiceinit(folder)
    found = headroom.measure(netlist, netlist, header, folder)
    roles = headroom.assign(headroom.roles(netlist), headroom.transistors(netlist))
    names = {role: f"vsat_{index}" for index, role in enumerate(found)}
    prints = "\n".join(f"let {names[role]} = {headroom.vector(roles[role][0])}[vsat]\nprint {names[role]}"
                       for role in found)
    deck = VSAT_DECK.format(models=spice.model_lines(), netlist=netlist, fixture=headroom.FIXTURE.format(vdd="{vdd}"),
                            prints=prints)
    vsat = spice.run(deck, tmp_path / "vsat", list(names.values()))
    assert len(found) == 11
    for role, value in found.items():
        assert value == pytest.approx(vsat[names[role]], abs=1e-3), role
    assert min(found.values()) > 0.05
