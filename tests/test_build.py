import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from locwell import build
from locwell.primitives import catalog

ROOT = Path(__file__).resolve().parent.parent


def test_signoff_configuration_lists_every_built_cell():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == [cell.name for cell in catalog.cells()]


def test_three_sizes_of_each_kind():
    assert len({c.name for c in catalog.RF_TRANSISTORS if c.polarity == "n"}) == 3
    assert len({c.name for c in catalog.RF_TRANSISTORS if c.polarity == "p"}) == 3
    assert len({c.name for c in catalog.GUARD_RINGS}) == 3
    assert len({c.name for c in catalog.RPPD_ARRAYS}) == 3
    assert len({c.name for c in catalog.CAP_CMIM_ARRAYS}) == 3
    assert len({c.name for c in catalog.CURRENT_MIRRORS}) == 3
    assert {c.polarity for c in catalog.CURRENT_MIRRORS} == {"n", "p"}


@pytest.mark.parametrize("cell", catalog.cells(), ids=lambda c: c.name)
def test_schematic_ports_follow_the_layout_labels(cell):
    text = build.schematic(cell)
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert subckt.split()[1] == cell.name
    assert subckt.split()[2:] == cell.draw().ports()
    assert " m=" not in text


def test_schematic_sizes():
    text = build.schematic(catalog.RF_TRANSISTORS[1])
    assert "XM1 D G S B sg13_lv_nmos w=16u l=0.13u ng=8" in text


@dataclass(frozen=True)
class Bare:
    name: str = "bare_cell"
    ports: tuple = ("A", "B")


class NoValues(Bare):
    template = "rf_transistor.spice.j2"


class MissingTemplate(Bare):
    template = "no_such_primitive.spice.j2"

    def schematic_values(self):
        return {}


class ShortValues(Bare):
    template = "rf_transistor.spice.j2"

    def schematic_values(self):
        return dict(name=self.name, ports=self.ports)


@pytest.mark.parametrize("cell,reason", [
    (Bare(), "no schematic template"),
    (NoValues(), "no schematic template"),
    (MissingTemplate(), "no schematic template 'no_such_primitive.spice.j2'"),
    (ShortValues(), "needs a value"),
], ids=["no_template", "no_values", "template_file_missing", "value_missing"])
def test_primitive_without_a_usable_template_is_refused(cell, reason):
    with pytest.raises(build.SchematicError, match=reason) as caught:
        build.schematic(cell)
    assert str(caught.value).startswith("bare_cell: ")


def test_unknown_cell_is_refused(capsys):
    with pytest.raises(SystemExit):
        build.main(["no_such_cell"])
    assert "unknown cells" in capsys.readouterr().err


def test_one_cell_builds(tmp_path):
    assert build.main(["--build", str(tmp_path), "rf_nmos_w1_nf4"]) == 0
    assert (tmp_path / "gds" / "rf_nmos_w1_nf4.gds").stat().st_size > 0
    assert (tmp_path / "spice" / "rf_nmos_w1_nf4.spice").read_text().startswith("* rf_nmos_w1_nf4")
