import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from locwell import spice
from locwell.lna.values import LIMITS, ValuesError, limit_text, marked, read_limits
from locwell.magic import ROOT
from locwell.rst import list_table
from locwell.spice import SpiceError

COMMAND = "make supply-lead"
CONFIG = "signoff/lna.toml"
FOLDER = ROOT / "build" / "supply-lead"
REPORT = ROOT / "doc" / "lna_supply_lead.rst"
CORNERS = ("tt", "ss_hot", "ff_hot", "ff_cold")
STARTUP_CORNERS = ("tt", "ss_hot")
RF_ROWS = ("s21_1g", "bw", "s11", "nf", "idd", "stability", "s22", "s12")
STARTUP_ROWS = ("startup_settle", "startup_branch")
# The bench without the leads, then the probed tile, then the ports on the board's ground
PAIRS = {"rf": ("rf", "supply_lead", "supply_lead_board"), "startup": ("startup", "supply_lead_startup")}
LEADS = {"rf": "none", "supply_lead": "probed", "supply_lead_board": "board ground"}
DEPARTURE = ("s21_departure_db", "departure_ghz")


class SupplyLeadError(RuntimeError):
    pass


# RUNS

def commands(folder, jobs):
    rf, startup = PAIRS["rf"], PAIRS["startup"]
    at = ["--at", "temp=-40,85", "--at", "vdd=1.08,1.32"]
    return [["signoff", "sim", CONFIG, *rf, "--corner", ",".join(CORNERS), "-j", str(jobs), "--out", str(folder / "rf")],
            ["signoff", "sim", CONFIG, *startup, "--corner", ",".join(STARTUP_CORNERS), *at, "-j", str(jobs),
             "--out", str(folder / "startup")]]


def run(folder=FOLDER, jobs=None):
    """signoff sim of the rf benches and the startup pair. It exits 1 on a missed row, so its status is left aside
    and the report fails on a run that printed nothing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for command, name in zip(commands(folder, jobs or len(os.sched_getaffinity(0))), PAIRS):
        with open(folder / f"{name}.out", "w") as log:
            subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                           env=dict(os.environ, OMP_NUM_THREADS="1"))


# READING

def point(run_folder):
    """(corner, temperature, supply) of one run, from its folder's name and the deck's .temp and vdd."""
    deck = (run_folder / "run.sp").read_text() if (run_folder / "run.sp").is_file() else ""
    temps = set(re.findall(r"(?m)^\.temp\s+(\S+)\s*$", deck))
    supplies = set(re.findall(r"(?m)^\.param\s+vdd=(\S+)\s*$", deck))
    corner = next((name for name in sorted(CORNERS, key=len, reverse=True) if run_folder.name.startswith(name)), None)
    if corner is None or len(temps) != 1 or len(supplies) != 1:
        raise SupplyLeadError(f"{run_folder} names no corner, or its deck no single temperature and supply")
    return corner, float(temps.pop()), float(supplies.pop())


def figures(folder, bench, log, names):
    """{(corner, temperature, supply): {figure: value}} of every run of bench, from what its log printed."""
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise SupplyLeadError(f"no runs of {bench} in {folder}")
    found = {}
    for run_folder in runs:
        key = point(run_folder)
        if key in found:
            raise SupplyLeadError(f"two runs of {bench} at {key}")
        path = run_folder / log
        if not path.is_file():
            raise SupplyLeadError(f"no {path}")
        try:
            found[key] = spice.read_printed(path.read_text(), names)
        except SpiceError as error:
            raise SupplyLeadError(f"{path}: {error}") from None
    return found


def read(folder=FOLDER, limits=LIMITS):
    specs = {spec["name"]: spec for spec in read_limits(limits)[0]}
    missing = [name for name in RF_ROWS + STARTUP_ROWS if name not in specs]
    if missing:
        raise SupplyLeadError(f"{limits} has no row {', '.join(missing)}")
    names = {row: specs[row]["figure"].split(".", 1)[1] for row in RF_ROWS + STARTUP_ROWS}
    rf = {bench: figures(Path(folder) / "rf", bench, "post.log",
                         [names[row] for row in RF_ROWS] + list(DEPARTURE if bench == "supply_lead" else ()))
          for bench in PAIRS["rf"]}
    startup = {bench: figures(Path(folder) / "startup", bench, "run.log", [names[row] for row in STARTUP_ROWS])
               for bench in PAIRS["startup"]}
    for pair, found in (("rf", rf), ("startup", startup)):
        if len({frozenset(found[bench]) for bench in PAIRS[pair]}) != 1:
            raise SupplyLeadError(f"the {pair} benches ran at different points")
    return specs, names, rf, startup


def largest_departure(found):
    """(departure in dB, frequency in GHz, point) of the point whose S21 departs most from the leads shorted."""
    if not found:
        raise SupplyLeadError("no runs of the probed tile")
    key = max(found, key=lambda point: found[point][DEPARTURE[0]])
    return found[key][DEPARTURE[0]], found[key][DEPARTURE[1]], key


# REPORT

def write(specs, names, rf, startup):
    title = "LNA with its supply leads"
    lines = [title, "=" * len(title), "",
             f"Generated by ``{COMMAND}`` (``python -m locwell.lna.supply_lead``) from ``signoff sim {CONFIG}`` on the "
             "extracted netlist. Each supply lead is 1 nH and 0.2 ohm. On the probed tile the ports return to the "
             "LNA's own VSS, and with the board ground they return to the board, behind the VSS lead. A figure in "
             "bold misses its row's limit.", ""]
    header = ["corner", "leads", *(f"{row} ({limit_text(specs[row])})" for row in RF_ROWS)]
    body = []
    for key in sorted(rf[PAIRS["rf"][0]]):
        for bench in PAIRS["rf"]:
            found = rf[bench][key]
            body.append([key[0], LEADS[bench], *(marked(found[names[row]], specs[row]) for row in RF_ROWS)])
    lines += [list_table(header, body), ""]
    departure, frequency, key = largest_departure(rf["supply_lead"])
    lines += [f"On the probed tile S21 departs at most {departure:.3f} dB from S21 with the leads shorted, at "
              f"{frequency:.3f} GHz at {key[0]}, over 0.1 to 4 GHz with 1 MHz steps from 0.3 to 1 GHz.", ""]
    heading = "Start-up"
    lines += [heading, "-" * len(heading), ""]
    header = ["corner", "temperature (C)", "VDD (V)",
              *(f"{row} {leads} ({limit_text(specs[row])})" for row in STARTUP_ROWS for leads in ("without leads",
                                                                                                "probed"))]
    body = []
    for key in sorted(startup[PAIRS["startup"][0]]):
        body.append([key[0], f"{key[1]:g}", f"{key[2]:g}",
                     *(marked(startup[bench][key][names[row]], specs[row]) for row in STARTUP_ROWS
                       for bench in PAIRS["startup"])])
    lines += [list_table(header, body), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the rf and startup benches with and without supply leads and "
                                                 "writes the table of their figures.")
    parser.add_argument("action", choices=("run", "report"))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    if args.action == "run":
        run(Path(args.folder), args.jobs)
    try:
        text = write(*read(args.folder))
    except (SupplyLeadError, ValuesError) as error:
        print(f"supply_lead: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
