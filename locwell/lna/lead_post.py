import math
import sys
from pathlib import Path

from locwell.lna import rf_post
from locwell.lna.figures import (BAND, NOISE_BAND, ROUNDING, FigureError, figure_of_merit, largest, noise_figure,
                                 stability_mu, upper_3db)
from locwell.lna.post import read_table, run

# The post script of benches/supply_lead.sp: the rf bench's figures on the probed tile, with the fine sweeps of
# benches/lead_analyses.inc merged in, and the departure of S21 from the S21 with the leads shorted.

# name: (start, stop, largest step) in Hz
FINE = {"c": (0.1e9, 4e9, 10e6), "d": (0.3e9, 1e9, 1e6)}
DEPARTURE_BAND = (0.1e9, 4e9)
PRINTED = rf_post.PRINTED + ("s21_departure_db", "departure_ghz")


def fine_sweep(folder, prefix, name):
    table = read_table(Path(folder) / f"{prefix}_{name}.txt",
                       [("frequency", False), ("v(port1)", True), ("v(port2)", True)])
    start, stop, step = FINE[name]
    frequencies = table["frequency"]
    if abs(frequencies[0] - start) > ROUNDING * start or abs(frequencies[-1] - stop) > ROUNDING * stop:
        raise FigureError(f"{prefix}_{name}.txt runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, not from "
                          f"{start:g} to {stop:g} Hz")
    if any(high - low > step * (1 + 1e-6) or high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise FigureError(f"{prefix}_{name}.txt steps by more than {step:g} Hz or does not rise")
    return frequencies, table["v(port1)"], table["v(port2)"]


def merged(*sweeps):
    """One sweep of rising frequency from several, each a tuple of equal-length sequences led by the frequencies.
    A frequency that two sweeps share within rounding is taken once, from the first sweep that holds it."""
    points = {}
    for sweep in sweeps:
        for point in zip(*sweep):
            if not any(abs(point[0] - known) <= ROUNDING * point[0] for known in points):
                points[point[0]] = point
    rows = [points[frequency] for frequency in sorted(points)]
    return tuple(list(column) for column in zip(*rows))


def departure(frequencies, leads, shorted, band=DEPARTURE_BAND):
    """The largest difference in dB between two S21 sweeps on the same frequencies inside band, as (difference,
    frequency). The difference is taken in magnitude, so a peak and a dip count alike."""
    if len(frequencies) != len(leads) or len(frequencies) != len(shorted):
        raise FigureError("the sweeps with and without the leads differ in length")
    found = None
    for frequency, with_leads, without in zip(frequencies, leads, shorted):
        if not band[0] * (1 - ROUNDING) <= frequency <= band[1] * (1 + ROUNDING):
            continue
        difference = abs(rf_post.decibels(with_leads) - rf_post.decibels(without))
        if not math.isfinite(difference):
            raise FigureError(f"S21 at {frequency:g} Hz is not finite")
        if found is None or difference > found[0]:
            found = (difference, frequency)
    if found is None:
        raise FigureError("no sweep point inside the departure band")
    return found


def figures(folder):
    found = rf_post.figures(folder)

    forward = {name: fine_sweep(folder, "forward", name) for name in FINE}

    # S21 against the leads shorted, sweep by sweep
    worst = None
    for name in FINE:
        frequencies, _, s21 = forward[name]
        shorted_frequencies, _, shorted = fine_sweep(folder, "shorted", name)
        if len(shorted_frequencies) != len(frequencies) or any(
                abs(a - b) > ROUNDING * a for a, b in zip(frequencies, shorted_frequencies)):
            raise FigureError(f"sweep {name} differs in frequency with and without the leads")
        found_here = departure(frequencies, s21, shorted)
        if worst is None or found_here[0] > worst[0]:
            worst = found_here
    found["s21_departure_db"], found["departure_ghz"] = worst[0], worst[1] / 1e9

    # The band figures over the coarse and fine sweeps together
    coarse = rf_post.sweep(folder, "forward")
    frequencies, port1, port2 = merged(coarse, *forward.values())
    s21_db = [rf_post.decibels(value) for value in port2]
    found["f3db_ghz"] = upper_3db(frequencies, s21_db, BAND) / 1e9
    found["s11_max_db"] = largest(frequencies, [rf_post.decibels(value - 1) for value in port1], BAND)

    noise = read_table(Path(folder) / "noise.txt", [("frequency", False), ("inoise_spectrum", False)])
    fine_noise = read_table(Path(folder) / "noise_d.txt", [("frequency", False), ("inoise_spectrum", False)])
    noise_frequencies, inoise = merged((noise["frequency"], noise["inoise_spectrum"]),
                                       (fine_noise["frequency"], fine_noise["inoise_spectrum"]))
    found["nf_max_db"] = largest(noise_frequencies, [noise_figure(value) for value in inoise], NOISE_BAND)

    # mu over sweep d, whose reverse run gives S12 and S22
    frequencies, port1, port2 = forward["d"]
    reverse_frequencies, reverse1, reverse2 = fine_sweep(folder, "reverse", "d")
    if len(reverse_frequencies) != len(frequencies):
        raise FigureError("sweep d differs in length forward and reverse")
    fine_mu = min(stability_mu(a - 1, b, c, d - 1) for a, b, c, d in zip(port1, reverse1, port2, reverse2))
    found["mu_min"] = min(found["mu_min"], fine_mu)

    op = read_table(Path(folder) / "op.txt", [(None, False), ("idd_ma", False), ("vdd_v", False)])
    found["fom"] = figure_of_merit(found["s21_1g_db"], found["f3db_ghz"], found["nf_max_db"],
                                   found["idd_ma"] * op["vdd_v"][0])

    for name, value in found.items():
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite")
    return found


def main(argv=None):
    return run("lead_post", figures, PRINTED, argv)


if __name__ == "__main__":
    sys.exit(main())
