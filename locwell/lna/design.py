import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

from locwell.build import environment, schematic
from locwell.magic import BUILD, ROOT, LayoutError
from locwell.primitives.cap_cmim_array import CapCmimArray
from locwell.primitives.current_mirror import CurrentMirror
from locwell.primitives.decap import Decap
from locwell.primitives.rf_transistor import RfTransistor
from locwell.primitives.rppd_array import RppdArray
from locwell.primitives.rsil_array import RsilArray

DESIGN = ROOT / "design" / "lna.toml"

PRIMITIVES = {
    "rf_transistor": RfTransistor,
    "rppd_array": RppdArray,
    "rsil_array": RsilArray,
    "cap_cmim_array": CapCmimArray,
    "current_mirror": CurrentMirror,
    "decap": Decap,
}

# Each role of the schematic, with the primitive and polarity it must be
ROLES = {
    "m1": ("rf_transistor", "n"),
    "rf": ("rppd_array", None),
    "rsil": ("rsil_array", None),
    "p1": ("rf_transistor", "p"),
    "m2": ("rf_transistor", "n"),
    "cc": ("cap_cmim_array", None),
    "rb3": ("rppd_array", None),
    "m3": ("rf_transistor", "n"),
    "p2": ("rf_transistor", "p"),
    "core_p": ("current_mirror", "p"),
    "core_n": ("rf_transistor", "n"),
    "core_k": ("rf_transistor", "n"),
    "rb": ("rppd_array", None),
    "bias_n": ("rf_transistor", "n"),
    "bias_p": ("rf_transistor", "p"),
    "rg1": ("rppd_array", None),
    "cg1": ("cap_cmim_array", None),
    "rg2": ("rppd_array", None),
    "cg2": ("cap_cmim_array", None),
    "su": ("rf_transistor", "n"),
    "sense": ("rf_transistor", "n"),
    "pullup": ("rf_transistor", "p"),
    "rs": ("rppd_array", None),
    "decap": ("decap", None),
}


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Placement:
    cell: object
    count: int = 1


def feedback_ohms(placements):
    """Nominal value of the feedback resistor, the rppd units and the silicided share in series."""
    return placements["rf"].cell.nominal_ohms() + placements["rsil"].cell.nominal_ohms()


def primitive_name(cell):
    for name, kind in PRIMITIVES.items():
        if type(cell) is kind:
            return name
    raise DesignError(f"{cell!r} is no primitive of the LNA")


def fields(cell):
    return {field.name: getattr(cell, field.name) for field in dataclasses.fields(cell)}


def parse(data, source="the design point"):
    """The placements of a design point read from TOML, each checked against its role."""
    devices = data.get("device")
    if not isinstance(devices, dict):
        raise DesignError(f"{source} has no [device] tables")
    missing = [role for role in ROLES if role not in devices]
    unknown = [role for role in devices if role not in ROLES]
    if missing or unknown:
        raise DesignError(f"{source}: roles missing {missing}, unknown {unknown}")
    placements = {}
    for role, (kind, polarity) in ROLES.items():
        if not isinstance(devices[role], dict):
            raise DesignError(f"{source}: device.{role} is not a table")
        entry = dict(devices[role])
        count = entry.pop("count", None)
        primitive = entry.pop("primitive", None)
        if primitive != kind:
            raise DesignError(f"{source}: device.{role} must be a {kind}, not {primitive!r}")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise DesignError(f"{source}: device.{role} needs a whole count of at least 1, not {count!r}")
        try:
            cell = PRIMITIVES[kind](**entry)
            cell.check()
        except TypeError as error:
            raise DesignError(f"{source}: device.{role}: {error}") from None
        except LayoutError as error:
            raise DesignError(f"{source}: device.{role}: {error}") from None
        if polarity and cell.polarity != polarity:
            raise DesignError(f"{source}: device.{role} must be {polarity}-channel, not {cell.polarity!r}")
        placements[role] = Placement(cell, count)
    return placements


def load(path=DESIGN):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"no design point at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    return parse(data, str(path))


def render(placements, extra_ports=(), source="design/lna.toml", extracted=False):
    """The lna subcircuit and every cell it uses, each cell from its own template. extra_ports brings inner nets
    out for a bench that loads them, such as the sizing search's layout allowances, and extracted gives each
    transistor in the form that the extraction writes."""
    texts = {}
    for placement in placements.values():
        texts.setdefault(placement.cell.name, schematic(placement.cell, extracted).rstrip("\n"))
    return environment().get_template("lna.spice.j2").render(
        cells=list(texts.values()),
        cell={role: placement.cell.name for role, placement in placements.items()},
        count={role: placement.count for role, placement in placements.items()},
        extra_ports=list(extra_ports),
        source=source,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the schematic of the LNA from its design point.")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--out", default=str(BUILD / "spice" / "lna.spice"))
    args = parser.parse_args(argv)
    try:
        placements = load(args.design)
    except DesignError as error:
        parser.exit(1, f"lna: {error}\n")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(placements))
    print(f"lna: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
