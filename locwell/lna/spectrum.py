import cmath
import math
from pathlib import Path

from locwell.lna.figures import RS, FigureError
from locwell.lna.post import read_table

# Shared by the post scripts of the two-tone and compression benches, which signoff runs with the python3 on the
# path, so this module keeps to the standard library.

COLUMNS = [("time", False), ("v(source)", False), ("v(port2)", False)]
STEP_TOLERANCE = 1e-6       # relative spread of a record's time steps
PERIOD_TOLERANCE = 1e-6     # how far a record may run past a whole number of periods, in periods
MILLIWATT = 1e-3


class Spectrum:
    """The discrete Fourier transform of one record, bin by bin. Bin k holds the frequency k/T of a record T long,
    and its value is the complex peak amplitude of the cosine at that frequency."""

    def __init__(self, samples):
        self.samples = list(samples)
        count = len(self.samples)
        self.twiddles = [cmath.exp(-2j * math.pi * index / count) for index in range(count)]

    def amplitude(self, bin):
        count = len(self.samples)
        total = sum(sample * self.twiddles[(bin * index) % count] for index, sample in enumerate(self.samples))
        return 2 * total / count

    def power(self, bins):
        """The sum of the squared peak amplitudes of the bins, in V^2."""
        return sum(abs(self.amplitude(bin)) ** 2 for bin in bins)


# RECORDS

def read_record(path):
    """Time, source voltage and output voltage of a wrdata record that linearize has put on an even grid."""
    table = read_table(Path(path), COLUMNS)
    return table["time"], table["v(source)"], table["v(port2)"]


def uniform_step(times, name):
    """The time step of a record whose samples are evenly spaced. Any other record fails."""
    if len(times) < 3:
        raise FigureError(f"{name} holds fewer than three samples")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if not step > 0:
        raise FigureError(f"the time of {name} does not rise")
    if any(abs(later - earlier - step) > STEP_TOLERANCE * step for earlier, later in zip(times, times[1:])):
        raise FigureError(f"the samples of {name} are not evenly spaced")
    return step


def periods(length, frequency, name):
    """The whole number of periods of frequency in a record of length seconds. A record that does not hold a whole
    number is not coherent, and its tones leak into every bin."""
    count = length * frequency
    whole = round(count)
    if whole < 1 or abs(count - whole) > PERIOD_TOLERANCE:
        raise FigureError(f"{name} is {length * 1e9:.6g} ns long, which is not a whole number of periods of "
                          f"{frequency / 1e9:.6g} GHz")
    return whole


# POWER

def decibels(power_ratio):
    if not power_ratio > 0 or not math.isfinite(power_ratio):
        raise FigureError(f"a power ratio of {power_ratio!r} has no value in dB")
    return 10 * math.log10(power_ratio)


def available_dbm(amplitude, resistance=RS):
    """Available power of a source of open-circuit peak amplitude behind resistance, in dBm."""
    return decibels(abs(amplitude) ** 2 / (8 * resistance) / MILLIWATT)


def delivered_dbm(amplitude, resistance=RS):
    """Power of a peak amplitude across a load resistance, in dBm."""
    return decibels(abs(amplitude) ** 2 / (2 * resistance) / MILLIWATT)


def floor_dbc(spectrum, bins, reference):
    """The summed power of bins against the power of the reference bin, in dB. On a coherent, settled record the
    bins between the products hold only the simulator's rounding."""
    reference_power = abs(spectrum.amplitude(reference)) ** 2
    if not reference_power > 0:
        raise FigureError(f"bin {reference} holds no power")
    return 10 * math.log10(max(spectrum.power(bins), 1e-300) / reference_power)
