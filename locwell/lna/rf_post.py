import math
import sys
from pathlib import Path

from locwell.lna.figures import (BAND, NOISE_BAND, ROUNDING, FigureError, at, figure_of_merit, largest,
                                 noise_figure, stability_mu, upper_3db)
from locwell.lna.post import read_table, run

# The post script of benches/rf.sp. signoff runs it from the project's root after each run of the deck, as
# python3 -m locwell.lna.rf_post, and judges the figures that it prints.

SWEEPS = ("a", "b")
EXACT = (0.1e9, 0.2e9, 1e9, 2e9)     # frequencies that the sweeps must hold, not interpolate
RANGE = (10e6, 20e9)
POINTS_A_DECADE = 20
PRINTED = ("idd_ma", "s21_1g_db", "s11_1g_db", "f3db_ghz", "s11_max_db", "s22_max_db", "s12_max_db", "nf_max_db",
           "fom", "mu_min")


def holds(frequencies, frequency):
    return any(abs(f - frequency) <= ROUNDING * frequency for f in frequencies)


def sweep(folder, direction):
    """Frequencies and port voltages of sweeps a and b in one direction, merged in rising frequency."""
    points = []
    for name in SWEEPS:
        table = read_table(Path(folder) / f"{direction}_{name}.txt",
                           [("frequency", False), ("v(port1)", True), ("v(port2)", True)])
        points += zip(table["frequency"], table["v(port1)"], table["v(port2)"])
    points.sort(key=lambda point: point[0])
    return [point[0] for point in points], [point[1] for point in points], [point[2] for point in points]


def check_grid(frequencies, exact, span):
    """A sweep must run over span, hold each exact frequency and keep at least POINTS_A_DECADE a decade."""
    missing = [f"{f / 1e9:g} GHz" for f in exact if not holds(frequencies, f)]
    if missing:
        raise FigureError(f"the sweep does not hold {', '.join(missing)}")
    if not (holds(frequencies, span[0]) or frequencies[0] <= span[0]) or \
            not (holds(frequencies, span[1]) or frequencies[-1] >= span[1]):
        raise FigureError(f"the sweep runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, not over "
                          f"{span[0]:g} to {span[1]:g} Hz")
    widest = max(math.log10(high / low) for low, high in zip(frequencies, frequencies[1:]))
    if widest > 1 / POINTS_A_DECADE * (1 + 1e-6):
        raise FigureError(f"the sweep has fewer than {POINTS_A_DECADE} points a decade")


def decibels(value):
    return 20 * math.log10(abs(value))


def figures(folder):
    """Every figure of the rf bench from the files that its deck wrote in folder."""
    op = read_table(Path(folder) / "op.txt", [(None, False), ("idd_ma", False), ("vdd_v", False)])
    if len(op["idd_ma"]) != 1:
        raise FigureError("op.txt holds more than one operating point")
    idd_ma, vdd_v = op["idd_ma"][0], op["vdd_v"][0]

    frequencies, port1, port2 = sweep(folder, "forward")
    reverse_frequencies, reverse1, reverse2 = sweep(folder, "reverse")
    if reverse_frequencies != frequencies:
        raise FigureError("the forward and reverse sweeps differ in frequency")
    check_grid(frequencies, EXACT, RANGE)

    # With the source at 2 V behind 50 ohm, S21 = V(port2) and S11 = V(port1) - 1, and the same in reverse.
    s11 = [value - 1 for value in port1]
    s21 = port2
    s22 = [value - 1 for value in reverse2]
    s12 = reverse1
    s21_db = [decibels(value) for value in s21]
    s11_db = [decibels(value) for value in s11]

    noise = read_table(Path(folder) / "noise.txt", [("frequency", False), ("inoise_spectrum", False)])
    check_grid(noise["frequency"], NOISE_BAND, NOISE_BAND)
    nf_db = [noise_figure(value) for value in noise["inoise_spectrum"]]

    found = {
        "idd_ma": idd_ma,
        "s21_1g_db": at(frequencies, s21_db, 1e9),
        "s11_1g_db": at(frequencies, s11_db, 1e9),
        "f3db_ghz": upper_3db(frequencies, s21_db, BAND) / 1e9,
        "s11_max_db": largest(frequencies, s11_db, BAND),
        "s22_max_db": largest(frequencies, [decibels(value) for value in s22], BAND),
        "s12_max_db": largest(frequencies, [decibels(value) for value in s12], BAND),
        "nf_max_db": largest(noise["frequency"], nf_db, NOISE_BAND),
        "mu_min": min(stability_mu(*values) for values in zip(s11, s12, s21, s22)),
    }
    found["fom"] = figure_of_merit(found["s21_1g_db"], found["f3db_ghz"], found["nf_max_db"], idd_ma * vdd_v)
    for name, value in found.items():
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite")
    return found


def main(argv=None):
    return run("rf_post", figures, PRINTED, argv)


if __name__ == "__main__":
    sys.exit(main())
