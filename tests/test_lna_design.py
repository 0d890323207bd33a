import re
import tomllib

import pytest

from locwell.lna import design
from locwell.lna.design import DesignError

TEXT = design.DESIGN.read_text()


def write(tmp_path, text):
    path = tmp_path / "lna.toml"
    path.write_text(text)
    return path


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} ([^\n]*)\n(.*?)^\.ends {name}$", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(1).split(), [line for line in match.group(2).splitlines() if line.startswith("X")]


# READING THE DESIGN POINT

def test_committed_design_point_loads():
    placements = design.load()
    assert set(placements) == set(design.ROLES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DesignError, match="no design point"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(DesignError):
        design.load(write(tmp_path, TEXT.replace("[device.m1]", "[device.m1")))


def test_missing_role_fails(tmp_path):
    data = tomllib.loads(TEXT)
    del data["device"]["rf"]
    with pytest.raises(DesignError, match="roles missing \\['rf'\\]"):
        design.parse(data)


def test_unknown_role_fails():
    data = tomllib.loads(TEXT)
    data["device"]["m4"] = dict(data["device"]["m1"])
    with pytest.raises(DesignError, match="unknown \\['m4'\\]"):
        design.parse(data)


@pytest.mark.parametrize("role,key,value,message", [
    ("m1", "fingers", "many", "device.m1"),
    ("m1", "width", 100, "device.m1"),
    ("m1", "count", 0, "count"),
    ("m1", "count", 1.5, "count"),
    ("m1", "polarity", "p", "n-channel"),
    ("p1", "polarity", "n", "p-channel"),
    ("rf", "primitive", "cap_cmim_array", "must be a rppd_array"),
    ("cc", "colour", "red", "device.cc"),
    ("rb", "length", 123, "device.rb"),
])
def test_bad_entry_fails(role, key, value, message):
    data = tomllib.loads(TEXT)
    data["device"][role][key] = value
    with pytest.raises(DesignError, match=message):
        design.parse(data)


def test_role_that_is_not_a_table_fails():
    data = tomllib.loads(TEXT)
    data["device"]["cc"] = "3 pF"
    with pytest.raises(DesignError, match="device.cc is not a table"):
        design.parse(data)


def test_missing_key_fails():
    data = tomllib.loads(TEXT)
    del data["device"]["m2"]["fingers"]
    with pytest.raises(DesignError, match="device.m2"):
        design.parse(data)


# SCHEMATIC

def test_schematic_has_the_four_ports_and_no_multiplier():
    text = design.render(design.load())
    ports, instances = subcircuit(text, "lna")
    assert ports == ["IN", "OUT", "VDD", "VSS"]
    assert not re.search(r"\bm\s*=", text, re.I)
    assert len(instances) == sum(placement.count for placement in design.load().values())


def test_every_cell_of_the_schematic_is_defined_once():
    text = design.render(design.load())
    _, instances = subcircuit(text, "lna")
    used = {line.split()[-1] for line in instances}
    defined = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert sorted(defined) == sorted(set(defined))
    assert used <= set(defined)


def test_repeated_cell_is_placed_as_separate_instances():
    placements = design.load()
    _, instances = subcircuit(design.render(placements), "lna")
    names = [line.split()[0] for line in instances if line.startswith("XCORE_K")]
    assert len(names) == placements["core_k"].count
    if len(names) > 1:
        assert names == [f"XCORE_K_{index}" for index in range(1, len(names) + 1)]


def test_every_nmos_bulk_is_vss_and_every_pmos_bulk_is_vdd():
    _, instances = subcircuit(design.render(design.load()), "lna")
    for words in (line.split() for line in instances):
        if words[-1].startswith("rf_nmos"):
            assert words[4] == "VSS", words
        if words[-1].startswith(("rf_pmos", "mirror_pmos")):
            assert words[4] == "VDD", words


def test_extra_ports_bring_inner_nets_out():
    ports, _ = subcircuit(design.render(design.load(), ["X", "G3"]), "lna")
    assert ports == ["IN", "OUT", "VDD", "VSS", "X", "G3"]


def test_built_schematic_matches_the_design_point(tmp_path):
    out = tmp_path / "lna.spice"
    assert design.main(["--out", str(out)]) == 0
    assert out.read_text() == design.render(design.load())
