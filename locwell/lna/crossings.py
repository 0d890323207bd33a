import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from locwell.lna import headroom
from locwell.lna.values import LIMITS, ValuesError, limit_text, marked, meets, read_limits, read_values
from locwell.magic import ROOT
from locwell.rst import list_table

COMMAND = "make crossings"
CONFIG = "signoff/lna_crossings.toml"
FOLDER = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "lna_crossings.rst"
RF_COLUMNS = ("s21_1g", "bw", "s11", "nf", "idd", "stability")
STARTUP_ROWS = ("startup_settle", "startup_branch")
MV = re.compile(r"^\s*(\w+)_mv\s*=\s*(\S+)\s*$")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    corner: str
    vdd: float
    temp: float
    startup: bool = False
    what: str = ""

    @property
    def label(self):
        return f"{self.corner} {self.vdd:g} V"

    @property
    def folder_name(self):
        return f"{self.corner}_{self.vdd:g}"


# CROSSINGS
# The operating range's crossings that the locked corners leave out (architecture, Corners and conditions). The
# corners are those of signoff/lna_crossings.toml and of signoff/lna.toml, which holds the crossings at 1.2 V that
# meet every binding row.
CROSSINGS = (
    Crossing("ss_cold", 1.08, -40, True, "ss, -40 C, wcs"),
    Crossing("ss_cold", 1.2, -40, True, "ss, -40 C, wcs"),
    Crossing("ff_hot", 1.08, 85, False, "ff, 85 C, bcs"),
    Crossing("ss_bcs_cold", 1.2, -40, False, "ss, -40 C, bcs"),
    Crossing("ss_bcs_hot", 1.2, 85, False, "ss, 85 C, bcs"),
    Crossing("ss_typ_hot", 1.2, 85, False, "ss, 85 C, typical"),
    Crossing("ff_wcs_cold", 1.2, -40, False, "ff, -40 C, wcs"),
    Crossing("ff_wcs_hot", 1.2, 85, False, "ff, 85 C, wcs"),
    Crossing("tt", 1.32, 27, False, "tt, 27 C, typical"),
    Crossing("ss_hot", 1.32, 85, False, "ss, 85 C, wcs"),
    Crossing("ff_cold", 1.32, -40, False, "ff, -40 C, bcs"),
    Crossing("ff_hot", 1.32, 85, False, "ff, 85 C, bcs"),
)


# ROWS

def rows(path=LIMITS):
    """{row: spec} of the specification's rows that the rf and startup benches print."""
    found = {spec["name"]: spec for spec in read_limits(path)[0]
             if spec.get("figure", "").split(".")[0] in ("rf", "startup")}
    missing = [name for name in RF_COLUMNS + STARTUP_ROWS if name not in found]
    if missing:
        raise CrossingError(f"{path} has no row {', '.join(missing)}")
    return found


# RUNS

def signoff_command(crossing, out):
    benches = ["rf", "headroom"] + ["startup"] * crossing.startup
    return ["signoff", "sim", CONFIG, *benches, "--corner", crossing.corner, "--at", f"vdd={crossing.vdd:g}",
            "--at", f"temp={crossing.temp:g}", "-j", "1", "--out", str(out)]


def run(crossings=CROSSINGS, folder=FOLDER, jobs=None):
    """One signoff sim a crossing, side by side. signoff sim exits 1 on a missed row, so its status is left aside
    and the report fails on any crossing that left no values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def one(crossing):
        out = folder / crossing.folder_name
        with open(folder / f"{crossing.folder_name}.out", "w") as log:
            subprocess.run(signoff_command(crossing, out), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                           env=dict(os.environ, OMP_NUM_THREADS="1"))
        return out

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(one, crossings))


# READING

def values(out, names):
    """{row: value} of the rows in names from a crossing's values.csv, which holds one point. A row missing or
    given at more than one point fails."""
    found = {}
    for (row, where), value in read_values(Path(out) / "spec" / "values.csv").items():
        if row not in names:
            continue
        if row in found:
            raise CrossingError(f"{out} gives {row} at more than one point")
        found[row] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"{out} has no value for {', '.join(missing)}")
    return found


def headrooms(out):
    """{device: mV} from the headroom command's log, whose least must be the least of the devices."""
    logs = sorted((Path(out) / "spec" / "headroom").glob("*/command.log"))
    if len(logs) != 1:
        raise CrossingError(f"{out} holds {len(logs)} headroom runs, not one")
    found = {}
    for line in logs[0].read_text().splitlines():
        match = MV.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CrossingError(f"{logs[0]}: {line.strip()!r} is not a number") from None
    least = found.pop("least", None)
    if least is None or not found:
        raise CrossingError(f"{logs[0]} has no headroom figures")
    if headroom.least(found)[1] != least:
        raise CrossingError(f"{logs[0]}: least_mv {least:g} is not the least of the devices")
    return found


def read(crossings, folder, limits):
    rf_rows = [name for name in limits if name not in STARTUP_ROWS]
    found = []
    for crossing in crossings:
        out = Path(folder) / crossing.folder_name
        figures = values(out, rf_rows + list(STARTUP_ROWS) * crossing.startup)
        found.append((crossing, figures, headrooms(out)))
    return found


# REPORT

def missed_rows(figures, limits, stretch):
    """The rows of one kind that the figures miss; a NaN misses."""
    return [name for name, value in figures.items()
            if bool(limits[name].get("stretch")) == stretch and not meets(limits[name], [value])]


def write(found, limits):
    title = "LNA at the crossings of its operating range"
    lines = [title, "=" * len(title), "",
             f"Generated by ``{COMMAND}`` (``python -m locwell.lna.crossings``) from one ``signoff sim {CONFIG}`` a "
             "crossing, on the extracted netlist: the rf bench and the headroom bench at each, and the startup "
             "bench at the first two. A figure in bold misses its row's limit.", ""]
    header = ["crossing", "corner", *(f"{name} ({limit_text(limits[name])})" for name in RF_COLUMNS),
              "least headroom (mV)", "binding rows missed", "stretch rows missed"]
    body = []
    for crossing, figures, devices in found:
        name, least = headroom.least(devices)
        body.append([crossing.label, crossing.what, *(marked(figures[row], limits[row]) for row in RF_COLUMNS),
                     f"{least:.1f} ({name})", ", ".join(missed_rows(figures, limits, False)) or "none",
                     ", ".join(missed_rows(figures, limits, True)) or "none"])
    lines += [list_table(header, body), ""]
    heading = "Headroom of each transistor"
    lines += [heading, "-" * len(heading), "",
              "Vds less Vdsat at the rf bench's operating point, the least over each transistor's fingers, in mV.", ""]
    roles = list(found[0][2])
    lines += [list_table(["crossing", *roles], [[crossing.label, *(f"{devices[role]:.0f}" for role in roles)]
                                                for crossing, _, devices in found]), ""]
    heading = "Start-up"
    lines += [heading, "-" * len(heading), ""]
    startup = [(crossing, figures) for crossing, figures, _ in found if crossing.startup]
    lines += [list_table(["crossing", *(f"{row} ({limit_text(limits[row])})" for row in STARTUP_ROWS)],
                         [[crossing.label, *(marked(figures[row], limits[row]) for row in STARTUP_ROWS)]
                          for crossing, figures in startup]), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the LNA at the crossings of its operating range and writes "
                                                 "the table of their figures.")
    parser.add_argument("action", choices=("run", "report"))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    if args.action == "run":
        run(folder=args.folder, jobs=args.jobs)
    try:
        limits = rows()
        text = write(read(CROSSINGS, args.folder, limits), limits)
    except (CrossingError, ValuesError, headroom.HeadroomError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
