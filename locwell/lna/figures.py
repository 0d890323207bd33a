import math

# This module runs as part of the rf bench's post script under whatever python3 signoff finds, so it keeps to the
# standard library.

RS = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND = (0.1e9, 2e9)           # S21 peak, S11, S22 and S12
NOISE_BAND = (0.2e9, 2e9)     # NF
ROUNDING = 1e-9               # relative, between a frequency that a deck asks for and the one ngspice gives


class FigureError(ValueError):
    pass


def checked(frequencies, values):
    """The two sequences as lists, after checking that they pair up, that the frequencies rise and that every value
    is finite."""
    frequencies = [float(f) for f in frequencies]
    values = [float(v) for v in values]
    if len(frequencies) != len(values) or len(frequencies) < 2:
        raise FigureError(f"{len(frequencies)} frequencies against {len(values)} values")
    if not all(math.isfinite(x) for x in frequencies + values):
        raise FigureError("a frequency or value is not finite")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise FigureError("the frequencies do not rise from above zero")
    return frequencies, values


def at(frequencies, values, frequency):
    """values at frequency, linear in log frequency between the two nearest points. A frequency within rounding of
    an end of the sweep takes that end."""
    frequencies, values = checked(frequencies, values)
    if abs(frequency - frequencies[0]) <= ROUNDING * frequency:
        frequency = frequencies[0]
    if abs(frequency - frequencies[-1]) <= ROUNDING * frequency:
        frequency = frequencies[-1]
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise FigureError(f"{frequency:g} Hz lies outside the sweep")
    for index in range(1, len(frequencies)):
        if frequency <= frequencies[index]:
            low, high = index - 1, index
            break
    span = math.log10(frequencies[high] / frequencies[low])
    fraction = math.log10(frequency / frequencies[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def largest(frequencies, values, band):
    """The largest value in band, over every point inside it and the values at its two edges."""
    frequencies, values = checked(frequencies, values)
    inside = [value for frequency, value in zip(frequencies, values) if band[0] <= frequency <= band[1]]
    return max(inside + [at(frequencies, values, edge) for edge in band])


def upper_3db(frequencies, s21_db, band=BAND):
    """The first frequency above the largest S21 in band where S21 is 3 dB below that largest value, in Hz."""
    frequencies, s21_db = checked(frequencies, s21_db)
    inside = [index for index, frequency in enumerate(frequencies) if band[0] <= frequency <= band[1]]
    if not inside:
        raise FigureError("no sweep point inside the band")
    peak_index = max(inside, key=lambda index: s21_db[index])
    level = s21_db[peak_index] - 3
    for index in range(peak_index + 1, len(frequencies)):
        if s21_db[index] <= level:
            low, high = index - 1, index
            fraction = (s21_db[low] - level) / (s21_db[low] - s21_db[high])
            logs = [math.log10(frequencies[low]), math.log10(frequencies[high])]
            return 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
    raise FigureError("S21 never falls 3 dB below its largest value in the sweep")


def noise_figure(inoise, rs=RS):
    """NF in dB from the input-referred noise density (V/rtHz) of a noiseless source and load, referred to T0."""
    return 10 * math.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * rs))


def stability_mu(s11, s12, s21, s22):
    """The Edwards-Sinsky stability factor of a two-port. Above 1 the two-port is unconditionally stable."""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def figure_of_merit(s21_db, bw_ghz, nf_db, pdc_mw):
    """The wideband LNA thesis's figure of merit (Section 1.5): S21 (dB) times bandwidth (GHz) over NF (dB) times
    PDC (mW)."""
    return s21_db * bw_ghz / (nf_db * pdc_mw)
