import math
import os
import re
import sys
from pathlib import Path

from locwell.lna import netlist
from locwell.lna.figures import FigureError
from locwell.lna.netlist import NetlistError
from locwell.lna.post import read_table, run

# The post script of the pair benches, benches/pair_*.sp. signoff runs it from the project's root after each run of
# a deck, as python3 -m locwell.pair_post, so it keeps to the standard library.

TABLE = "pair.txt"
COLUMNS = [(None, False), ("offset", False), ("drain", False), ("gm", False)]
CELLS = "cells.spice"
MISMATCH = Path("ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
PARAMETERS = ("delvto", "factuo", "dw", "dl")
NAME = re.compile(r"pair_(?P<polarity>[np])mos_w(?P<width>\d+(?:p\d+)?)_l(?P<length>\d+(?:p\d+)?)_"
                  r"(?P<rows>[ab]+(?:_[ab]+)*)")
PRINTED = ("pelgrom_mv", "offset_ratio")


# THE RUN

def read(folder):
    """The offset in V, the drain current of each side in A and gm in S, the one row of the deck's table. A current
    or gm that is not positive fails."""
    table = read_table(Path(folder) / TABLE, COLUMNS)
    if len(table["offset"]) != 1:
        raise FigureError(f"{TABLE} holds {len(table['offset'])} rows, not one")
    offset, drain, gm = (table[name][0] for name in ("offset", "drain", "gm"))
    if not drain > 0:
        raise FigureError(f"the drain current {drain:g} A is not positive")
    if not gm > 0:
        raise FigureError(f"gm {gm:g} S is not positive")
    return offset, drain, gm


def pair_cell(folder):
    """The name of the one pair among the cells that signoff gave the run."""
    try:
        names = list(netlist.subcircuits(Path(folder) / CELLS))
    except NetlistError as error:
        raise FigureError(str(error)) from None
    pairs = [name for name in names if NAME.fullmatch(name)]
    if len(pairs) != 1:
        raise FigureError(f"{CELLS} holds {len(pairs)} pair cells, not one")
    return pairs[0]


# THE DRAWN PAIR

def size(text):
    """A size as cell names write it in um, such as 0p5, in m."""
    return float(text.replace("p", ".")) * 1e-6


def geometry(name):
    """Polarity, finger width and length in m and the fingers of each device, from the cell's name. Each unit of a
    row is two fingers, and half the units are A."""
    match = NAME.fullmatch(name.lower())
    if not match:
        raise FigureError(f"{name} is not the name of a pair cell")
    units = match["rows"].replace("_", "")
    if units.count("a") != units.count("b"):
        raise FigureError(f"{name} has unequal A and B units")
    return match["polarity"], size(match["width"]), size(match["length"]), 2 * units.count("a")


# THE KIT

def mismatch_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FigureError("PDK_ROOT is not set")
    path = Path(root) / MISMATCH
    if not path.is_file():
        raise FigureError(f"no mismatch library at {path}")
    return path


def kit_mismatch(polarity, path=None):
    """delvto, factuo, dw and dl of the kit's low-voltage device of polarity, each read once from its line in the
    mismatch library. A missing, repeated or garbled value fails."""
    path = Path(path) if path else mismatch_file()
    text = path.read_text(errors="replace")
    found = {}
    for name in PARAMETERS:
        key = f"sg13g2_lv_{polarity}mos_{name}_mm"
        lines = re.findall(rf"(?im)^\s*\.param\s+{key}\s*=\s*(\S+)\s*$", text)
        if len(lines) != 1:
            raise FigureError(f"{path.name} gives {key} {len(lines)} times, not once")
        try:
            value = float(lines[0])
        except ValueError:
            raise FigureError(f"{path.name} gives {key} as {lines[0]!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise FigureError(f"{path.name} gives {key} as {value:g}")
        found[name] = value
    return found


# PELGROM ESTIMATE

def pelgrom(kit, finger_width, length, fingers, id_gm):
    """The estimated sigma of the input offset in V. The model gives each device a threshold shift and a current
    factor of sigma delvto and factuo over the root of its gate area in um2, and draws every finger's width and
    length with the absolute sigmas dw and dl. The current-factor terms reach the input through Id/gm, and the
    offset takes the difference of two devices."""
    area = fingers * finger_width * length * 1e12
    threshold = kit["delvto"] ** 2 / area
    current = (kit["factuo"] ** 2 / area + (kit["dw"] / finger_width) ** 2 / fingers
               + (kit["dl"] / length) ** 2 / fingers)
    return math.sqrt(2 * (threshold + id_gm ** 2 * current))


def figures(folder, kit_path=None):
    offset, drain, gm = read(folder)
    polarity, finger_width, length, fingers = geometry(pair_cell(folder))
    estimate = pelgrom(kit_mismatch(polarity, kit_path), finger_width, length, fingers, drain / gm)
    found = {"pelgrom_mv": estimate * 1e3, "offset_ratio": offset / estimate}
    for name, value in found.items():
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite")
    return found


def main(argv=None):
    return run("pair_post", figures, PRINTED, argv)


if __name__ == "__main__":
    sys.exit(main())
