import sys
from pathlib import Path

from locwell.lna.figures import FigureError
from locwell.lna.post import read_table, run

# The post script of benches/startup_stuck.sp. signoff runs it from the project's root after each run of the deck,
# as python3 -m locwell.lna.startup_post, and judges the figures that it prints.

OPERATING_POINT = "stuck_op.txt"
RECORD = "stuck.txt"
VECTORS = [("idd_ma", False), ("nr_v", False)]
TAIL = 0.1      # share of the window, at its end, whose mean is the final value
PRINTED = ("idd_op_ma", "idd_end_ma", "settle_ratio", "core_ratio")


def operating_point(path):
    """Supply current and voltage across RB of the running state. Either one at zero or below has no ratio."""
    table = read_table(path, [(None, False)] + VECTORS)
    if len(table["idd_ma"]) != 1:
        raise FigureError(f"{Path(path).name} holds more than one operating point")
    idd_ma, nr_v = table["idd_ma"][0], table["nr_v"][0]
    if idd_ma <= 0 or nr_v <= 0:
        raise FigureError(f"the operating point draws {idd_ma:g} mA with {nr_v:g} V across RB, so the core is not "
                          f"running there")
    return idd_ma, nr_v


def tail_mean(times, values, share=TAIL):
    """The mean over the last share of the record, by the trapezoid rule, with the value at the start of that stretch
    interpolated between the samples beside it."""
    start = times[-1] - share * (times[-1] - times[0])
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start:
            continue
        v0, v1 = values[index - 1], values[index]
        if t0 < start:
            v0 += (v1 - v0) * (start - t0) / (t1 - t0)
            t0 = start
        area += (v0 + v1) / 2 * (t1 - t0)
    return area / (times[-1] - start)


def release(path):
    """Time, supply current and voltage across RB after the release. The record must start at the release and its
    time must rise."""
    table = read_table(path, [("time", False)] + VECTORS)
    times = table["time"]
    if len(times) < 3:
        raise FigureError(f"{Path(path).name} holds fewer than three samples")
    if times[0] != 0:
        raise FigureError(f"{Path(path).name} starts at {times[0]:g} s, not at the release")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FigureError(f"the time of {Path(path).name} does not rise")
    return times, table["idd_ma"], table["nr_v"]


def figures(folder):
    folder = Path(folder)
    idd_op_ma, nr_op_v = operating_point(folder / OPERATING_POINT)
    times, idd_ma, nr_v = release(folder / RECORD)
    idd_end_ma = tail_mean(times, idd_ma)
    return {"idd_op_ma": idd_op_ma, "idd_end_ma": idd_end_ma, "settle_ratio": idd_end_ma / idd_op_ma,
            "core_ratio": tail_mean(times, nr_v) / nr_op_v}


def main(argv=None):
    return run("startup_post", figures, PRINTED, argv)


if __name__ == "__main__":
    sys.exit(main())
