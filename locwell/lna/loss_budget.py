import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from locwell import spice
from locwell.lna import benches, netlist, rf_post
from locwell.lna.evaluation import corners, workers
from locwell.lna.values import ValuesError, read_values
from locwell.lna.figures import FigureError
from locwell.lna.netlist import NetlistError, net, terminals, value
from locwell.magic import BUILD, ROOT
from locwell.rst import list_table

RUNS = BUILD / "runs" / "loss_budget"
REPORT = ROOT / "doc" / "lna_loss_budget.rst"
COMMAND = "make loss-budget"
CORNERS = ("tt", "ss_hot")
FIGURES = {"s21_1g_db": ("S21 at 1 GHz", "dB", "s21_1g"), "f3db_ghz": ("-3 dB frequency", "GHz", "bw"),
           "s11_max_db": ("largest S11", "dB", "s11"), "nf_max_db": ("largest NF", "dB", "nf")}
# The extracted row must match signoff's rf bench on the same netlist this closely, or the budget fails.
AGREEMENT = {"s21_1g_db": 0.01, "f3db_ghz": 0.002, "s11_max_db": 0.01, "nf_max_db": 0.01}
BETTER = {"s21_1g_db": 1, "f3db_ghz": 1, "s11_max_db": -1, "nf_max_db": -1}     # the sign of a move toward better
DIGITS = 3            # of the printed figures and moves
ALL = "all"
BIAS = ("PG", "PG1", "PG2", "NG", "PC", "SU", "NR", "SR")
GROUPS = {"IN": ("IN",), "X": ("X",), "G3": ("G3",), "OUT": ("OUT",), "VDD": ("VDD",), "VSS": ("VSS",),
          "bias": BIAS}
KINDS = {"c": "capacitance taken out", "c_half": "capacitance halved", "r": "resistance taken out"}
HALF = 0.5


class BudgetError(RuntimeError):
    pass


# VARIANTS
# Each takes out the wiring capacitance of some nets, halves that of some and shorts the wiring resistance of some,
# ALL for every net. A capacitor is taken out or halved when either end lies on one of its nets, and is halved once
# when both do. A wiring resistor joins two pieces of one net; a resistor between two nets, such as signoff's ties
# of a floating net to ground, is kept.

@dataclass(frozen=True)
class Variant:
    name: str
    capacitance: object = ()
    resistance: object = ()
    halved: object = ()

    def describe(self):
        taken = []
        for what, nets in (("capacitance", self.capacitance), ("resistance", self.resistance)):
            if nets == ALL:
                taken.append(f"all wiring {what}")
            elif nets:
                taken.append(f"wiring {what} of {', '.join(nets)}")
        parts = ["without " + " and ".join(taken)] if taken else []
        if self.halved == ALL:
            parts.append("with half of all wiring capacitance")
        elif self.halved:
            parts.append(f"with half the wiring capacitance of {', '.join(self.halved)}")
        return ", ".join(parts) or "as extracted"


def variants():
    found = [Variant("extracted"), Variant("no_wiring", ALL, ALL), Variant("no_capacitance", ALL),
             Variant("no_resistance", resistance=ALL)]
    for group, nets in GROUPS.items():
        found.append(Variant(f"c_{group}", capacitance=nets))
    for group, nets in GROUPS.items():
        found.append(Variant(f"c_half_{group}", halved=nets))
    for group, nets in GROUPS.items():
        found.append(Variant(f"r_{group}", resistance=nets))
    return found


def chosen(nets, node):
    return nets == ALL or net(node) in {name.upper() for name in nets}


def scaled(words, factor, path, number):
    """A capacitor's words with its value times factor. A value that does not read, is not finite or is negative
    fails."""
    farads = value(words[3]) if len(words) == 4 else None
    if farads is None or not math.isfinite(farads) or farads < 0:
        raise NetlistError(f"{path}:{number}: cannot scale the capacitor '{' '.join(words)[:80]}'")
    return words[:3] + [f"{farads * factor:.12g}"]


def stripped(source, variant):
    """The text of the netlist with the variant's wiring taken out or halved. Shorted resistors merge their two
    nodes into one, which takes a port's name where the set holds one. A capacitor left between two merged nodes
    goes too."""
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def rank(node):
        return (node not in source.ports, "__" in node, node)

    kept = []
    for number, words in source.elements:
        nodes, rest = terminals(words)
        kind = words[0][0].lower()
        if kind == "c" and (chosen(variant.capacitance, nodes[0]) or chosen(variant.capacitance, nodes[1])):
            continue
        if kind == "c" and (chosen(variant.halved, nodes[0]) or chosen(variant.halved, nodes[1])):
            words = scaled(words, HALF, source.path, number)
        if kind == "r" and net(nodes[0]) == net(nodes[1]) and chosen(variant.resistance, nodes[0]):
            first, second = find(nodes[0]), find(nodes[1])
            if first != second:
                low, high = sorted((first, second), key=rank)
                parent[high] = low
            continue
        kept.append(words)

    lines = [" ".join(words) for words in source.before]
    lines.append(" ".join([".subckt", source.cell] + source.ports))
    for words in kept:
        nodes, rest = terminals(words)
        nodes = [find(node) for node in nodes]
        if words[0][0].lower() in "rc" and nodes[0] == nodes[1]:
            continue
        lines.append(" ".join([words[0]] + nodes + rest))
    lines.append(f".ends {source.cell}")
    lines += [" ".join(words) for words in source.after]
    return "\n".join(lines) + "\n"


# RUNS

def run(task):
    """The rf bench on one variant at one corner, in a folder of its own. Any failure raises."""
    text, corner, folder = task
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lna.spice").write_text(text)
    deck = benches.deck("rf", ".include lna.spice", temp=corner.temp, vdd=corner.vdd,
                        models="\n".join(corner.models()))
    spice.run(deck, folder, [])
    return rf_post.figures(folder)


def budget(path, corner_names=CORNERS, runs=RUNS, jobs=None):
    """{corner: {variant name: figures}} for every variant at each corner."""
    source = netlist.read(path)
    table = corners()
    unknown = [name for name in corner_names if name not in table]
    if unknown:
        raise BudgetError(f"no corner {', '.join(unknown)} in the specification")
    tasks, keys = [], []
    for name in corner_names:
        for variant in variants():
            tasks.append((stripped(source, variant), table[name], Path(runs) / name / variant.name))
            keys.append((name, variant.name))
    found = {name: {} for name in corner_names}
    with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
        for (name, variant), figures in zip(keys, pool.map(run, tasks)):
            found[name][variant] = figures
    return found


def compare(found, values):
    """Each corner's extracted figures against signoff's values of the same netlist. A figure that signoff did not
    give, or one that differs by more than its agreement, fails."""
    for corner, runs in found.items():
        for figure, (_, _, row) in FIGURES.items():
            key = (row, corner)
            if key not in values:
                raise BudgetError(f"signoff's values hold no {row} at {corner}")
            ours = runs["extracted"][figure]
            if not abs(ours - values[key]) <= AGREEMENT[figure]:
                raise BudgetError(f"{figure} at {corner} is {ours:.4f} here and {values[key]:.4f} in signoff's "
                                  f"run, more than {AGREEMENT[figure]} apart")


# RANKING

def figure_of(runs, variant, figure, corner):
    figures = runs.get(variant)
    if figures is None or figure not in figures:
        raise BudgetError(f"no {figure} of {variant} at {corner}")
    return figures[figure]


def contributor(runs, figure, kind, corner):
    """(group, move) of the group whose own variant of kind moves the figure furthest toward better, or (None, None)
    where none moves it toward better. Moves are compared as printed, and of two equal ones the group that comes
    first in GROUPS is named, whatever the order of runs."""
    base = figure_of(runs, "extracted", figure, corner)
    best, best_gain, best_move = None, 0.0, None
    for group in GROUPS:
        move = figure_of(runs, f"{kind}_{group}", figure, corner) - base
        gain = round(BETTER[figure] * move, DIGITS)
        if gain > best_gain:
            best, best_gain, best_move = group, gain, move
    return best, best_move


def ranking(runs, corner):
    """{figure: {kind: (group, move)}} at one corner."""
    return {figure: {kind: contributor(runs, figure, kind, corner) for kind in KINDS} for figure in FIGURES}


# REPORT

def report(found, path, command=COMMAND, commit=None):
    source = f"{path}, the extraction of the layout at commit {commit}" if commit else path
    lines = [f".. Generated by ``{command}`` with locwell/lna/loss_budget.py from {source}.", ""]
    for corner, runs in found.items():
        base = runs["extracted"]
        header = ["netlist"] + [f"{label} ({unit})" for label, unit, _ in FIGURES.values()]
        rows = []
        for variant in variants():
            figures = runs[variant.name]
            cells = [variant.describe()]
            for figure in FIGURES:
                if variant.name == "extracted":
                    cells.append(f"{figures[figure]:.{DIGITS}f}")
                else:
                    cells.append(f"{figures[figure]:.{DIGITS}f} ({figures[figure] - base[figure]:+.{DIGITS}f})")
            rows.append(cells)
        lines += [f"At {corner}:", "", list_table(header, rows)]

        rows = []
        for figure, kinds in ranking(runs, corner).items():
            label, unit, _ = FIGURES[figure]
            cells = [f"{label} ({unit})"]
            for group, move in kinds.values():
                cells.append("none" if group is None else f"{group} ({move:+.{DIGITS}f})")
            rows.append(cells)
        lines += [f"The largest contributor at {corner}, the net family whose own variant moves each figure furthest "
                  f"toward better (none where no family's variant does):", "",
                  list_table(["figure"] + [f"wiring {kind}" for kind in KINDS.values()], rows)]
    return "\n".join(lines)


def finite_figures(found):
    for corner, runs in found.items():
        for variant, figures in runs.items():
            for figure in FIGURES:
                if not math.isfinite(figures.get(figure, math.nan)):
                    raise BudgetError(f"{figure} of {variant} at {corner} is not a finite number")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the rf bench on the extracted LNA with its wiring capacitance "
                                                 "and resistance taken out, in all and net by net.")
    parser.add_argument("netlist", help="the extracted netlist that signoff run simulated")
    parser.add_argument("values", help="the values.csv of that signoff run, which the extracted rows must match")
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--commit", help="the commit of the layout, which the report's header names")
    parser.add_argument("--command", default=COMMAND, help="the command that the report's header names")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        found = budget(args.netlist, args.corners.split(","), Path(args.runs), args.jobs)
        finite_figures(found)
        compare(found, values)
        text = report(found, args.netlist, args.command, args.commit)
    except (BudgetError, ValuesError, FigureError, NetlistError, spice.SpiceError) as error:
        print(f"loss_budget: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"loss_budget: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
