import math
import sys
from pathlib import Path

from locwell.lna.figures import ROUNDING, FigureError
from locwell.lna.post import read_table, run

# The post script of the decap benches, benches/decap_*.sp. signoff runs it from the project's root after each run
# of a deck, as python3 -m locwell.decap_post, so it keeps to the standard library.

FREQUENCY = 1e9
IMPEDANCE = [("frequency", False), ("z", True)]
SUPPLY = "supply.txt"         # the impedance with the gate at the supply
LOW = "low.txt"               # the same at 1.08 V
LEAKAGE = "leakage.txt"
PRINTED = ("c_pf", "esr_ohm", "c_ratio_1v08", "leakage_ua")


def impedance(folder, name):
    """The impedance between VDD and VSS at 1 GHz, the one point of the file."""
    table = read_table(Path(folder) / name, IMPEDANCE)
    if len(table["z"]) != 1:
        raise FigureError(f"{name} holds {len(table['z'])} points, not the one at 1 GHz")
    frequency = table["frequency"][0]
    if abs(frequency - FREQUENCY) > ROUNDING * FREQUENCY:
        raise FigureError(f"{name} is at {frequency:g} Hz, not at 1 GHz")
    return table["z"][0]


def series(z, name):
    """Capacitance in F and resistance in ohm of the series RC that has the impedance z at 1 GHz. Both must be
    positive: an impedance that is not capacitive, or that has no loss, fails."""
    if not z.imag < 0:
        raise FigureError(f"{name}: the reactance {z.imag:g} ohm is not capacitive")
    if not z.real > 0:
        raise FigureError(f"{name}: the series resistance {z.real:g} ohm is not positive")
    capacitance = -1 / (2 * math.pi * FREQUENCY * z.imag)
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise FigureError(f"{name}: the capacitance {capacitance:g} F is not a positive number")
    return capacitance, z.real


def leakage(folder):
    """The DC current into VDD in A. The table has one row, under the scale that ngspice takes from a node. A current
    that is not positive fails, because a missing gate current would pass any maximum unseen."""
    table = read_table(Path(folder) / LEAKAGE, [(None, False), ("leakage", False)])
    values = table["leakage"]
    if len(values) != 1:
        raise FigureError(f"{LEAKAGE} holds {len(values)} rows, not one")
    if not values[0] > 0:
        raise FigureError(f"the leakage {values[0]:g} A is not positive")
    return values[0]


def figures(folder):
    capacitance, resistance = series(impedance(folder, SUPPLY), SUPPLY)
    low, _ = series(impedance(folder, LOW), LOW)
    return {
        "c_pf": capacitance * 1e12,
        "esr_ohm": resistance,
        "c_ratio_1v08": low / capacitance,
        "leakage_ua": leakage(folder) * 1e6,
    }


def main(argv=None):
    return run("decap_post", figures, PRINTED, argv)


if __name__ == "__main__":
    sys.exit(main())
