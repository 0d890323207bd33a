import argparse
import os
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from locwell.checks import layers
from locwell.checks.layers import CheckError

# The check keeps to the standard library, like the geometry check, so that it also runs under the machine's
# python3. The deck itself is the kit's run_drc.py, which needs klayout.db in the interpreter and klayout on PATH.

DECK = "libs.tech/klayout/tech/drc/run_drc.py"
BUILD = "build"
TOP = "lna"
TIME_OUT = 600        # seconds for one cell; the LNA takes about 6

# Every rule of the kit's antenna deck, which a finished report lists whether it fired or not. A deck that stops
# early still writes a report, without its categories, so a missing rule means the run did not finish.
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = (("Ant.a", "Ant.c")
         + tuple(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be")
         + tuple(f"Ant.{rule}_{via}" for via in VIAS for rule in "df")
         + ("Ant.g", "Ant.h", "Ant.i"))

# run_drc.py exits 1 both for violations and for any failure of its own or of klayout. Only the first logs this
# line, after reading the report back.
VIOLATIONS = "Violations were detected"


class AntennaError(Exception):
    pass


# REPORT

def report_path(folder, gds, cell):
    return Path(folder) / f"{Path(gds).stem}_{cell}_antenna.lyrdb"


def read_report(path, cell):
    """Markers per rule in the deck's report database, as a Counter. The report must belong to the cell and list
    every rule of the deck, and each marker must name one of them."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path} cannot be read: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path} is not a report database (root {root.tag})")
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise AntennaError(f"{path} is a report on {top or 'no cell'}, not {cell}")

    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{path} has no categories or items")
    listed = {(category.findtext("name") or "").strip() for category in categories.findall("category")}
    missing = [rule for rule in RULES if rule not in listed]
    if missing:
        raise AntennaError(f"{path} lists {len(listed)} rules, without {', '.join(missing[:3])}"
                           f"{' and more' if len(missing) > 3 else ''}: the deck did not finish")

    counts = Counter()
    for number, item in enumerate(items.findall("item"), 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in listed:
            raise AntennaError(f"{path}: marker {number} names no rule of the report ({rule or 'empty'})")
        multiplicity = item.findtext("multiplicity")
        try:
            markers = 1 if multiplicity is None else int(multiplicity)
        except ValueError:
            markers = 0
        if markers < 1:
            raise AntennaError(f"{path}: marker {number} has multiplicity {multiplicity!r}")
        counts[rule] += markers
    return counts


# DECK RUNS

@dataclass
class Result:
    cell: str
    counts: Counter = field(default_factory=Counter)
    error: str = ""

    @property
    def total(self):
        return sum(self.counts.values())


def deck_path(pdk_root=None):
    return layers.kit_folder(pdk_root) / DECK


def first_error(output):
    """klayout's own error line, or the last line of the run, to name a failed run."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    for line in lines:
        if line.startswith("ERROR:"):
            return line[:300]
    return lines[-1][:300] if lines else "no output"


def run_deck(cell, gds, folder, deck, timeout=TIME_OUT):
    """Runs the antenna deck on one cell in a folder of its own, emptied first, and judges the run."""
    gds, folder, deck = Path(gds), Path(folder), Path(deck)
    if Path(cell).name != cell or not cell:
        return Result(cell, error=f"{cell!r} is not a cell name")
    if not gds.is_file():
        return Result(cell, error=f"no GDS {gds}")
    if not deck.is_file():
        return Result(cell, error=f"no antenna deck at {deck}")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # --density_thr also sets the antenna deck's threads, one each here because the cells run side by side.
    command = [sys.executable, str(deck), f"--path={gds.resolve()}", f"--topcell={cell}", "--antenna_only",
               f"--run_dir={folder.resolve()}", "--density_thr=1"]
    log = folder / "run_drc.out"
    try:
        run = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, errors="replace", start_new_session=True)
    except OSError as error:
        return Result(cell, error=f"the deck does not start: {error}")
    try:
        output, _ = run.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # run_drc.py starts klayout in a shell of its own, so the whole group is stopped.
        os.killpg(run.pid, signal.SIGKILL)
        output, _ = run.communicate()
        log.write_text(output)
        return Result(cell, error=f"the deck ran past {timeout} s (see {log})")
    log.write_text(output)

    code = run.returncode
    if code not in (0, 1) or (code == 1 and VIOLATIONS not in output):
        return Result(cell, error=f"the deck failed with exit code {code}: {first_error(output)} (see {log})")
    try:
        counts = read_report(report_path(folder, gds, cell), cell)
    except AntennaError as error:
        return Result(cell, error=str(error))
    if code == 0 and counts:
        return Result(cell, counts, f"the deck passed, but its report holds {sum(counts.values())} markers")
    if code == 1 and not counts:
        return Result(cell, error=f"the deck reported violations, but its report holds none (see {log})")
    return Result(cell, counts)


def run_cells(cells, build=BUILD, deck=None, jobs=None, timeout=TIME_OUT):
    """Runs the deck on build/gds/<cell>.gds for each cell, each in build/antenna/<cell>, a few at a time."""
    build = Path(build)
    deck = deck or deck_path()
    jobs = jobs or len(os.sched_getaffinity(0))

    def one(cell):
        try:
            return run_deck(cell, build / "gds" / f"{cell}.gds", build / "antenna" / cell, deck, timeout)
        except Exception as error:
            return Result(cell, error=f"the check crashed: {error!r}")

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(cells)))) as pool:
        return list(pool.map(one, cells))


# TABLE

def table(results):
    """A line per cell with its markers under each rule that fired in any cell, and the total."""
    rules = sorted({rule for result in results for rule in result.counts},
                   key=lambda rule: (RULES.index(rule) if rule in RULES else len(RULES), rule))
    header = ["cell"] + rules + ["total"]
    rows = []
    for result in results:
        if result.error:
            rows.append([result.cell] + ["-"] * len(rules) + ["failed"])
        else:
            rows.append([result.cell] + [str(result.counts[rule]) for rule in rules] + [str(result.total)])
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]

    def line(row):
        return "  ".join([row[0].ljust(widths[0])] + [text.rjust(width) for text, width in zip(row[1:], widths[1:])])

    return [line(header)] + [line(row) for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Runs the kit's KLayout antenna deck on each cell's GDS and counts the markers per rule. "
                    "Exits 1 on any violation and 2 when a cell could not be checked.")
    parser.add_argument("--build", default=BUILD, help=f"build folder with gds/<cell>.gds (default {BUILD})")
    parser.add_argument("--pdk-root", help="the kits' folder (default $PDK_ROOT)")
    parser.add_argument("--jobs", type=int, help="decks run side by side (default: the cores this may use)")
    parser.add_argument("cells", nargs="*", help=f"cell names (default: every catalog cell and {TOP})")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    cells = list(dict.fromkeys(args.cells))
    if not cells:
        from locwell.primitives import catalog
        cells = [cell.name for cell in catalog.cells()] + [TOP]

    try:
        deck = deck_path(args.pdk_root)
    except CheckError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 2
    results = run_cells(cells, args.build, deck, args.jobs)
    print("\n".join(table(results)))
    failed = [result for result in results if result.error]
    for result in failed:
        print(f"{result.cell}: {result.error}")
    violating = sum(bool(result.counts) and not result.error for result in results)
    print(f"antenna: {len(results)} cells, {violating} with violations, {len(failed)} not checked")
    if failed:
        return 2
    return 1 if violating else 0


if __name__ == "__main__":
    sys.exit(main())
