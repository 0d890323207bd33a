import sys
from pathlib import Path

from locwell.lna.figures import FigureError
from locwell.lna.post import run
from locwell.lna.spectrum import (Spectrum, available_dbm, delivered_dbm, floor_dbc, periods, read_record,
                                  uniform_step)

# The post script of benches/twotone.sp. signoff runs it from the project's root after each run of the deck, as
# python3 -m locwell.lna.twotone_post, and judges the figures that it prints.

TONES = (1.5e9, 1.51e9)
RECORDS = ("twotone_a.txt", "twotone_b.txt")     # the lower level, then the upper
LEVEL_STEP = (4.0, 6.0)     # dB between the two levels
SLOPE = (2.7, 3.3)          # dB of third-order product a dB of input, between the two levels
TONE_BALANCE = 0.1          # dB between the two tones of one level
SKIRT = (6, 20)             # tone spacings from the nearer tone
SOURCE_FLOOR = -100         # dBc, the source's skirt and product bins
SKIRT_MARGIN = 20           # dB, the output's skirt below the weaker third-order product
PRINTED = ("pin_dbm", "gain_db", "im3_dbc", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm", "iip3_second_dbm",
           "im3_slope_low", "im3_slope_high")


def level(path):
    """The tones and third-order products of one record, in dBm. The record's last sample closes its last period
    and is left out of the transform."""
    name = Path(path).name
    times, source, output = read_record(path)
    step = uniform_step(times, name)
    count = len(times) - 1
    length = count * step
    first, second = (periods(length, tone, name) for tone in TONES)
    spacing = periods(length, TONES[1] - TONES[0], name)
    low, high = 2 * first - second, 2 * second - first
    skirt = [first - offset * spacing for offset in range(SKIRT[0], SKIRT[1] + 1)] + \
            [second + offset * spacing for offset in range(SKIRT[0], SKIRT[1] + 1)]

    # The source is ideal, so any power between its tones means that a tone is off the record's grid.
    source = Spectrum(source[:count])
    floor = floor_dbc(source, skirt + [low, high], first)
    if floor > SOURCE_FLOOR:
        raise FigureError(f"the source of {name} is not two tones on the record's grid: {floor:.1f} dBc between them")
    pin = [available_dbm(source.amplitude(bin)) for bin in (first, second)]
    if abs(pin[0] - pin[1]) > TONE_BALANCE:
        raise FigureError(f"the tones of {name} differ by {abs(pin[0] - pin[1]):.3g} dB")

    output = Spectrum(output[:count])
    found = {"pin": sum(pin) / 2, "pin_low": pin[0], "pin_high": pin[1],
             "out_low": delivered_dbm(output.amplitude(first)), "out_high": delivered_dbm(output.amplitude(second)),
             "im3_low": delivered_dbm(output.amplitude(low)), "im3_high": delivered_dbm(output.amplitude(high))}
    weaker = low if found["im3_low"] <= found["im3_high"] else high
    floor = floor_dbc(output, skirt, weaker)
    if floor > -SKIRT_MARGIN:
        raise FigureError(f"the output of {name} is not coherent or not settled: its skirt lies {floor:.1f} dB "
                          f"against the weaker third-order product")
    return found


def intercepts(found):
    """IIP3 from each third-order product and the tone beside it, in dBm."""
    return (found["pin_low"] + (found["out_low"] - found["im3_low"]) / 2,
            found["pin_high"] + (found["out_high"] - found["im3_high"]) / 2)


def figures(folder):
    lower, upper = (level(Path(folder) / name) for name in RECORDS)
    rise = upper["pin"] - lower["pin"]
    if not LEVEL_STEP[0] <= rise <= LEVEL_STEP[1]:
        raise FigureError(f"the two levels lie {rise:.3g} dB apart, not {LEVEL_STEP[0]:g} to {LEVEL_STEP[1]:g} dB")

    slopes = {side: (upper[f"im3_{side}"] - lower[f"im3_{side}"]) / rise for side in ("low", "high")}
    for side, slope in slopes.items():
        if not SLOPE[0] <= slope <= SLOPE[1]:
            raise FigureError(f"the {side}er third-order product rises {slope:.3f} dB a dB between the levels, "
                              f"outside {SLOPE[0]:g} to {SLOPE[1]:g}, so the levels are not weakly non-linear")

    low, high = intercepts(lower)
    return {
        "pin_dbm": lower["pin"],
        "gain_db": (lower["out_low"] - lower["pin_low"] + lower["out_high"] - lower["pin_high"]) / 2,
        "im3_dbc": max(lower["im3_low"] - lower["out_low"], lower["im3_high"] - lower["out_high"]),
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "iip3_dbm": min(low, high),
        "iip3_second_dbm": min(intercepts(upper)),
        "im3_slope_low": slopes["low"],
        "im3_slope_high": slopes["high"],
    }


def main(argv=None):
    return run("twotone_post", figures, PRINTED, argv)


if __name__ == "__main__":
    sys.exit(main())
