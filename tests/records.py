import math

# Transient records written as the large-signal benches write them with wrdata, for the post scripts' tests.

HEADER = " time v(source) v(port2)\n"


def open_circuit(level_dbm):
    """Peak open-circuit amplitude of a source behind 50 ohm with an available power of level_dbm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def across_load(level_dbm):
    """Peak amplitude across 50 ohm that carries level_dbm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def write_record(path, times, source, output):
    rows = [HEADER] + [f" {t:.12e} {s:.12e} {o:.12e}\n" for t, s, o in zip(times, source, output)]
    path.write_text("".join(rows))
    return path


def grid(start, length, step):
    """Times from start to start + length, both ends included, as linearize writes them."""
    count = round(length / step)
    return [start + index * step for index in range(count + 1)]


def sines(times, components):
    """The sum of amplitude sin(2 pi f t + phase) over components of (frequency, amplitude, phase)."""
    return [sum(amplitude * math.sin(2 * math.pi * frequency * t + phase)
                for frequency, amplitude, phase in components) for t in times]
