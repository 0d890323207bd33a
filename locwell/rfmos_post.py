import math
import sys
from pathlib import Path

from locwell.lna.figures import ROUNDING, FigureError
from locwell.lna.post import read_table, run

# The post script of benches/rfmos_twoport.sp. signoff runs it from the project's root after each run of the deck,
# as python3 -m locwell.rfmos_post, so it keeps to the standard library.

TABLE = "twoport.txt"
COLUMNS = [("frequency", False), ("y11", True), ("y21", True), ("y12", True), ("y22", True)]
INPUT_FREQUENCY = 1e9
PRINTED = ("fmax_ghz", "rin_1g_ohm")


def read(folder):
    """Frequencies and the four Y parameters of each point, in rising frequency. The frequencies must rise."""
    table = read_table(Path(folder) / TABLE, COLUMNS)
    frequencies = table["frequency"]
    if frequencies[0] <= 0 or any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise FigureError(f"the frequencies of {TABLE} do not rise from above zero")
    return frequencies, list(zip(table["y11"], table["y12"], table["y21"], table["y22"]))


# FIGURES

def unilateral_gain(y11, y12, y21, y22):
    """Mason's U. A point where Re y11 Re y22 is not above Re y12 Re y21 has no U and fails."""
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    if not denominator > 0:
        raise FigureError("Re(y11) Re(y22) is not above Re(y12) Re(y21), so U is not defined")
    return abs(y21 - y12) ** 2 / denominator


def fmax(frequencies, points):
    """The first frequency where U falls to 1, in Hz, linear in log U against log frequency between the points
    either side, where U runs as 1/f^2. U must start above 1, and a sweep in which it never falls to 1 fails."""
    previous = None
    for frequency, point in zip(frequencies, points):
        try:
            gain = unilateral_gain(*point)
        except FigureError as error:
            raise FigureError(f"{error} at {frequency / 1e9:g} GHz") from None
        if previous is None and gain <= 1:
            raise FigureError(f"U is {gain:.6g} at {frequency / 1e9:g} GHz, the start of the sweep")
        if gain <= 1:
            low, low_gain = previous
            fraction = math.log(low_gain) / (math.log(low_gain) - math.log(gain))
            return low * (frequency / low) ** fraction
        previous = frequency, gain
    raise FigureError(f"U is still {previous[1]:.6g} at {previous[0] / 1e9:g} GHz, the end of the sweep")


def input_resistance(frequencies, points, frequency=INPUT_FREQUENCY):
    """Re(1/y11) at a frequency that the sweep holds, in ohm."""
    for found, point in zip(frequencies, points):
        if abs(found - frequency) <= ROUNDING * frequency:
            if point[0] == 0:
                raise FigureError(f"y11 is zero at {frequency / 1e9:g} GHz")
            return (1 / point[0]).real
    raise FigureError(f"the sweep does not hold {frequency / 1e9:g} GHz")


def figures(folder):
    frequencies, points = read(folder)
    found = {"fmax_ghz": fmax(frequencies, points) / 1e9, "rin_1g_ohm": input_resistance(frequencies, points)}
    for name, value in found.items():
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite")
    return found


def main(argv=None):
    return run("rfmos_post", figures, PRINTED, argv)


if __name__ == "__main__":
    sys.exit(main())
