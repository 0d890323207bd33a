import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from locwell import spice
from locwell.build import SchematicError, schematic
from locwell.lna import lead_post
from locwell.lna.figures import FigureError
from locwell.magic import ROOT
from locwell.primitives import catalog
from locwell.primitives.decap import Decap
from locwell.rst import list_table
from locwell.spice import SpiceError

COMMAND = "make decoupling"
CONFIG = "signoff/lna.toml"
FOLDER = ROOT / "build" / "decoupling"
REPORT = ROOT / "doc" / "lna_decoupling.rst"
CORNERS = ("tt", "ss_hot")
CAPACITANCES = ("5p", "10p", "20p", "30p", "40p", "50p", "60p", "70p", "100p")
RESISTANCES = ("0.001", "0.5", "1", "1.5", "2", "4", "6", "8", "12", "20")
# The probed tile's rows, by the name of the figure that the supply_lead bench prints
ROWS = ("lead_s21_1g", "lead_bw", "lead_s11", "lead_nf", "lead_stability", "lead_flatness")
SHOWN = ("s21_departure_db", "s21_1g_db", "f3db_ghz", "s11_max_db", "nf_max_db", "mu_min")


class DecouplingError(RuntimeError):
    pass


# RUNS

def ideal_command(folder, jobs):
    return ["signoff", "sim", CONFIG, "decoupling_study", "--corner", ",".join(CORNERS),
            "--at", "cdec=" + ",".join(CAPACITANCES), "--at", "rdec=" + ",".join(RESISTANCES),
            "-j", str(jobs), "--out", str(Path(folder) / "ideal")]


def base_command(folder, jobs):
    return ["signoff", "sim", CONFIG, "supply_lead", "--corner", ",".join(CORNERS), "-j", str(jobs),
            "--out", str(Path(folder) / "base")]


def signoff_sim(command, log):
    """signoff sim exits 1 on a missed row, so its status is left aside, and the reading fails on a run that wrote
    no figures."""
    with open(log, "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))


def array_deck(base_deck, cell):
    """The probed tile's saved deck with the array across VDD and the LNA's VSS, ahead of the analyses."""
    text = Path(base_deck).read_text()
    if text.count("\n.control") < 1 or "\nXdut " not in text:
        raise DecouplingError(f"{base_deck} is not a deck of the probed tile")
    head, _, tail = text.partition("\n.control")
    return f"{head}\n.include {cell.name}.spice\nXdecap vdd 0 {cell.name}\n.control{tail}"


def run_array(cell, corner, folder=FOLDER):
    """The probed tile at one corner with the array's own netlist, in a folder of its own; returns its figures."""
    base = Path(folder) / "base" / "spec" / "supply_lead" / corner
    if not (base / "run.sp").is_file() or not (base / "cells.spice").is_file():
        raise DecouplingError(f"no saved deck of the probed tile at {base}")
    run_folder = Path(folder) / "array" / cell.name / corner
    run_folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(base / "cells.spice", run_folder / "cells.spice")
    (run_folder / f"{cell.name}.spice").write_text(schematic(cell))
    spice.run(array_deck(base / "run.sp", cell), run_folder, [], timeout=1200)
    return lead_post.figures(run_folder)


def run(folder=FOLDER, jobs=None):
    jobs = jobs or len(os.sched_getaffinity(0))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    signoff_sim(ideal_command(folder, jobs), folder / "ideal.out")
    signoff_sim(base_command(folder, jobs), folder / "base.out")
    run_arrays(folder, jobs)


def run_arrays(folder=FOLDER, jobs=None):
    points = [(cell, corner) for cell in candidates() for corner in CORNERS]
    with ProcessPoolExecutor(max_workers=min(jobs or len(os.sched_getaffinity(0)), len(points))) as pool:
        list(pool.map(run_array, *zip(*points), [folder] * len(points)))


# CANDIDATES
# The array of the catalog, the same rows with less and more damping, and fewer and more rows at about the same
# damping: (rows, rppd width, rppd length, rppd per row), 80 fingers of 10 um by 1 um a row.

SIZES = ((2, 20000, 500, 9), (3, 20000, 500, 7), (4, 12000, 500, 9), (5, 10000, 500, 9), (6, 10000, 500, 7),
         (5, 20000, 500, 9), (5, 10000, 500, 3))


def candidates():
    chosen = catalog.DECAPS[-1]
    cells = [Decap(chosen.width, chosen.length, chosen.fingers, rows, width, length, count)
             for rows, width, length, count in SIZES]
    if chosen not in cells:
        raise DecouplingError(f"the catalog's array {chosen.name} is not among the candidates")
    return cells


# READING

def rows(config=ROOT / CONFIG):
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(config).read_text()).get("spec", [])}
    missing = [name for name in ROWS if name not in specs]
    if missing:
        raise DecouplingError(f"{config} has no row {', '.join(missing)}")
    return {specs[name]["figure"].split(".", 1)[1]: specs[name] for name in ROWS}


def printed(path, names=SHOWN):
    if not path.is_file():
        raise DecouplingError(f"no {path}")
    try:
        return spice.read_printed(path.read_text(), list(names))
    except SpiceError as error:
        raise DecouplingError(f"{path}: {error}") from None


def ideal(folder=FOLDER):
    """{(capacitance, resistance): {corner: figures}} of the ideal sweep, each point read from its deck's .param
    lines and its post script's log."""
    runs = sorted(path for path in (Path(folder) / "ideal" / "spec" / "decoupling_study").glob("*") if path.is_dir())
    if not runs:
        raise DecouplingError(f"no runs of the ideal sweep in {folder}")
    found = {}
    for run_folder in runs:
        deck = (run_folder / "run.sp").read_text() if (run_folder / "run.sp").is_file() else ""
        values = {name: set(re.findall(rf"(?m)^\.param\s+{name}=(\S+)\s*$", deck)) for name in ("cdec", "rdec")}
        longest_first = sorted(CORNERS, key=len, reverse=True)
        corner = next((name for name in longest_first if run_folder.name.startswith(name + "_")), None)
        if corner is None or any(len(value) != 1 for value in values.values()):
            raise DecouplingError(f"{run_folder} names no corner, or its deck no single cdec and rdec")
        try:
            key = (values["cdec"].pop(), float(values["rdec"].pop()))
        except ValueError:
            raise DecouplingError(f"{run_folder}: rdec is not a number") from None
        if corner in found.setdefault(key, {}):
            raise DecouplingError(f"two runs at {corner}, {key}")
        found[key][corner] = printed(run_folder / "post.log")
    expected = {(c, float(r)) for c in CAPACITANCES for r in RESISTANCES}
    missing = sorted(expected - set(found))
    missing += sorted(key for key, corners in found.items() if set(corners) != set(CORNERS))
    if missing:
        raise DecouplingError(f"the ideal sweep lacks {missing[0]} or one of its corners")
    return found


def arrays(folder=FOLDER):
    found = {}
    for cell in candidates():
        found[cell] = {}
        for corner in CORNERS:
            run_folder = Path(folder) / "array" / cell.name / corner
            try:
                found[cell][corner] = lead_post.figures(run_folder)
            except FigureError as error:
                raise DecouplingError(f"{run_folder}: {error}") from None
    return found


# JUDGING

def misses(figures, limits):
    """The figure names that miss their row at any corner."""
    return sorted({name for corner in figures.values() for name, spec in limits.items()
                   if ("min" in spec and not corner[name] >= spec["min"])
                   or ("max" in spec and not corner[name] <= spec["max"])})


def worst(figures, name, spec):
    """The value of name over the corners that lies nearest its limit, or past it."""
    values = [corner[name] for corner in figures.values()]
    return min(values) if "min" in spec else max(values)


# REPORT

def cell_text(figures, name, spec, digits):
    value = worst(figures, name, spec)
    text = f"{value:.{digits}f}"
    return f"**{text}**" if name in misses(figures, {name: spec}) else text


def matrix(found, name, spec, digits):
    header = ["C (pF) \\\\ R (ohm)", *(f"{float(r):g}" for r in RESISTANCES)]
    body = [[c.removesuffix("p"), *(cell_text(found[c, float(r)], name, spec, digits) for r in RESISTANCES)]
            for c in CAPACITANCES]
    return list_table(header, body)


def write(ideal_found, array_found, limits, commit):
    title = "Decoupling of the probed tile"
    lines = [title, "=" * len(title), "",
             f"Generated by ``{COMMAND}`` (``python -m locwell.lna.decoupling``) from ``signoff sim {CONFIG}`` on the "
             f"extraction of the layout of commit {commit}, at {' and '.join(CORNERS)}. Each figure is the worse of "
             "the corners, and a figure in bold misses its row.", ""]
    heading = "Ideal capacitor and series resistor"
    lines += [heading, "-" * len(heading), ""]
    others = [name for name in limits if name not in ("s21_departure_db", "s21_1g_db", "f3db_ghz")]
    for name, digits, what in (("s21_departure_db", 2, "Largest departure of S21 from the leads shorted (dB)"),
                               ("s21_1g_db", 2, "S21 at 1 GHz (dB)"),
                               ("f3db_ghz", 3, "-3 dB frequency (GHz)")):
        lines += [f"{what}, limit {limit_words(limits[name])}:", "", matrix(ideal_found, name, limits[name], digits)]
    missed = sorted({(c, r, name) for (c, r), figures in ideal_found.items()
                     for name in misses(figures, {name: limits[name] for name in others})})
    if missed:
        lines += ["Other rows missed: " + ", ".join(f"{name} at {c}F and {r:g} ohm" for c, r, name in missed)
                  + ".", ""]
    else:
        lines += [f"S11, NF and mu hold their rows at every point.", ""]
    heading = "Drawn arrays"
    lines += [heading, "-" * len(heading), "",
              "Each array is its own schematic netlist across the LNA's supply pins, added to the saved deck of the "
              "probed tile at each corner. A figure in bold misses its row.", ""]
    header = ["array", "gate area (um2)", "hand rppd (ohm)", "corner",
              *(f"{name} ({limit_words(limits[name])})" for name in limits)]
    body = []
    for cell, figures in array_found.items():
        for corner in CORNERS:
            body.append([cell.name, f"{cell.gate_area_um2:.0f}", f"{cell.nominal_ohms():.3f}", corner,
                         *(mark(figures[corner][name], limits[name]) for name in limits)])
    lines += [list_table(header, body)]
    return "\n".join(lines)


def limit_words(spec):
    return " and ".join(part for part in (f"at least {spec['min']:g}" if "min" in spec else "",
                                          f"at most {spec['max']:g}" if "max" in spec else "") if part)


def mark(value, spec):
    text = f"{value:.4g}"
    held = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
    return text if held else f"**{text}**"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweeps an ideal decoupling and the drawn arrays on the probed tile "
                                                 "and writes the table of their figures.")
    parser.add_argument("action", choices=("run", "arrays", "report"),
                        help="run: the ideal sweep, the saved decks and the arrays on the present layout; arrays: the "
                             "arrays alone, on the saved decks in the folder")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--commit", required=True, help="the commit whose layout the folder's runs extracted")
    args = parser.parse_args(argv)
    try:
        if args.action == "run":
            run(Path(args.folder), args.jobs)
        elif args.action == "arrays":
            run_arrays(Path(args.folder), args.jobs)
        text = write(ideal(args.folder), arrays(args.folder), rows(), args.commit)
    except (DecouplingError, SchematicError, SpiceError) as error:
        print(f"decoupling: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
