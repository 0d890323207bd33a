import math
import sys
from pathlib import Path

from locwell.lna.figures import FigureError
from locwell.lna.post import run
from locwell.lna.spectrum import (STEP_TOLERANCE, Spectrum, available_dbm, delivered_dbm, floor_dbc, periods,
                                  read_record, uniform_step)

# The post script of benches/compression.sp. signoff runs it from the project's root after each run of the deck, as
# python3 -m locwell.lna.compression_post, and judges the figures that it prints.

TONE = 1.5e9
RECORD = "compression.txt"
SCHEDULE = "schedule.txt"
SCHEDULE_NAMES = ("first", "slot", "record", "count")
COMPRESSION = 1.0           # dB below the small-signal gain
REFERENCE_MARGIN = 20.0     # dB from the small-signal level up to the 1 dB point
SOURCE_FLOOR = -100         # dBc, the source's bins below its second harmonic
OUTPUT_FLOOR = -40          # dBc, the output's bins below its second harmonic
PRINTED = ("gain_db", "p1db_in_dbm", "p1db_out_dbm", "pin_top_dbm")


def read_schedule(path):
    """The staircase that the deck wrote with echo: the first slot, the later slots and the record at the end of
    each, in seconds, and the count of later slots."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path.name} was not written")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in SCHEDULE_NAMES or words[0] in found:
            raise FigureError(f"{path.name} line {number} is not one of {', '.join(SCHEDULE_NAMES)} with a value")
        try:
            value = float(words[1])
        except ValueError:
            raise FigureError(f"{path.name} line {number} has no number") from None
        if not math.isfinite(value) or value <= 0:
            raise FigureError(f"{path.name} line {number} holds {value!r}, not a positive number")
        found[words[0]] = value
    missing = [name for name in SCHEDULE_NAMES if name not in found]
    if missing:
        raise FigureError(f"{path.name} gives no {', '.join(missing)}")
    if found["count"] != round(found["count"]) or found["count"] < 2:
        raise FigureError(f"{path.name} counts {found['count']:g} slots, not a whole number of at least 2")
    if min(found["first"], found["slot"]) < 2 * found["record"]:
        raise FigureError(f"{path.name} records {found['record'] * 1e9:g} ns of a slot of "
                          f"{min(found['first'], found['slot']) * 1e9:g} ns, which leaves less time to settle")
    return found


def on_grid(time, step, name):
    """time as a whole number of steps. A window that starts between two samples fails."""
    count = time / step
    if abs(count - round(count)) > STEP_TOLERANCE * max(1.0, count):
        raise FigureError(f"{name}, {time * 1e9:.6g} ns, is not a whole number of {step * 1e12:.6g} ps steps")
    return round(count)


def levels(folder):
    """(input dBm, gain dB) of each slot, from the record at its end."""
    times, source, output = read_record(Path(folder) / RECORD)
    schedule = read_schedule(Path(folder) / SCHEDULE)
    step = uniform_step(times, RECORD)
    samples = on_grid(schedule["record"], step, "the record of a slot")
    bin = periods(samples * step, TONE, "the record of a slot")
    between = [index for index in range(1, 2 * bin) if index != bin]

    found = []
    for slot in range(int(schedule["count"]) + 1):
        end = schedule["first"] + slot * schedule["slot"]
        stop = on_grid(end - times[0], step, f"the end of slot {slot}")
        start = stop - samples
        if start < 0 or stop > len(times):
            raise FigureError(f"{RECORD} does not reach over slot {slot}, which ends at {end * 1e9:g} ns")
        source_spectrum = Spectrum(source[start:stop])
        output_spectrum = Spectrum(output[start:stop])
        floor = floor_dbc(source_spectrum, between, bin)
        if floor > SOURCE_FLOOR:
            raise FigureError(f"the source of slot {slot} is not one tone on the record's grid: {floor:.1f} dBc "
                              f"beside it")
        floor = floor_dbc(output_spectrum, between, bin)
        if floor > OUTPUT_FLOOR:
            raise FigureError(f"the output of slot {slot} is not coherent or not settled: {floor:.1f} dBc beside "
                              f"the tone")
        pin = available_dbm(source_spectrum.amplitude(bin))
        found.append((pin, delivered_dbm(output_spectrum.amplitude(bin)) - pin))
    return found


def compression_point(found):
    """The input level where the gain first falls COMPRESSION below that of the first level, linear in dBm
    between the two levels either side. The first level is the small-signal reference, and it must lie
    REFERENCE_MARGIN below the point."""
    if any(later <= earlier for (earlier, _), (later, _) in zip(found, found[1:])):
        raise FigureError("the input levels do not rise")
    reference, small_signal = found[0]
    target = small_signal - COMPRESSION
    for index in range(1, len(found)):
        pin, gain = found[index]
        if gain <= target:
            if index == 1:
                raise FigureError(f"the gain is already {small_signal - gain:.3g} dB down at the first step, "
                                  f"{pin:.3g} dBm")
            lower_pin, lower_gain = found[index - 1]
            point = lower_pin + (lower_gain - target) / (lower_gain - gain) * (pin - lower_pin)
            if point - reference < REFERENCE_MARGIN:
                raise FigureError(f"the small-signal level {reference:.3g} dBm lies only {point - reference:.3g} dB "
                                  f"below the 1 dB point")
            return point
    raise FigureError(f"the gain never falls {COMPRESSION:g} dB below {small_signal:.4g} dB up to the top level, "
                      f"{found[-1][0]:.3g} dBm")


def figures(folder):
    found = levels(folder)
    point = compression_point(found)
    gain = found[0][1]
    return {"gain_db": gain, "p1db_in_dbm": point, "p1db_out_dbm": point + gain - COMPRESSION,
            "pin_top_dbm": found[-1][0]}


def main(argv=None):
    return run("compression_post", figures, PRINTED, argv)


if __name__ == "__main__":
    sys.exit(main())
