import argparse
import dataclasses
import math
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from locwell.lna import crossings, design, evaluation
from locwell.lna.evaluation import EvaluationError
from locwell.lna import sizing
from locwell.lna.sizing import rf_length
from locwell.lna.values import ValuesError
from locwell.magic import BUILD, ROOT
from locwell.rst import list_table

RUNS = BUILD / "runs" / "bias_study"
REPORT = ROOT / "doc" / "lna_bias_study.rst"
CROSSINGS_FOLDER = crossings.FOLDER
COMMAND = "make bias-study"

# CORNERS
# The locked four, then the crossings at 1.2 V that signoff/lna_crossings.toml adds.
LOCKED = ("tt", "ss_hot", "ff_cold", "ff_hot")
CROSSINGS = ("ss_cold", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot")
CORNERS = LOCKED + CROSSINGS
EQUAL_AT = "ff_hot"          # where the schemes draw the same supply current
GAIN_AT = "ss_bcs_hot"       # the crossing that misses on S21
BANDWIDTH_AT = "ss_cold"     # the crossing that misses on the -3 dB frequency
S21_MIN = 12.0               # dB, the specification's limits
BW_MIN = 2.0                 # GHz

# SCHEMES
# core: the design's constant-gm core, as drawn. inverse_rb: the output branch's current drawn from a fixed voltage
# across a copy of the core's rppd resistor RB, so that it goes as 1/RB, scaled to the core's supply current at
# EQUAL_AT. needed: at each corner the output branch current that gives the core's S21 at tt, for comparison only.
# The two last are study decks with an ideal source in the bias; none is a design.
SCHEMES = ("core", "inverse_rb", "needed")
STEPS = 24                   # bisection steps of a scheme's current or voltage
SCAN = 13                    # currents of the scan for the needed current
SPAN = 4.0                   # the needed current lies within SPAN times the core's, either way
RF_STEP = 1.07               # the Rf of the budget, over the design's
COMBINED_RF = (1.10, 1.13)   # Rf over the design's, with inverse_rb at equal supply current at EQUAL_AT
COMBINED_AT = (GAIN_AT, BANDWIDTH_AT, "ff_wcs_cold", "ss_bcs_cold", "ss_hot")
SENSITIVITY_AT = (GAIN_AT, BANDWIDTH_AT, "ff_wcs_cold", EQUAL_AT)
SENSITIVITY_STEP = 1.1       # a "log" size of the search up and down by this factor; a "choice" by one entry

# The capacitance budget: the model's -3 dB frequency at BANDWIDTH_AT stands this far above the extraction's (the
# lumped parasitics leave the wiring inside the transistors out), so the target in the model is the limit plus it.
CAP_STEPS = 20
CAP_SPAN = 400e-15           # farads taken off a node at most

BIAS_LINE = re.compile(r"^XBIAS_N PG NG VSS VSS (\S+)$", re.MULTILINE)
RB_LINE = re.compile(r"^XRB NR VSS VSS (\S+)$", re.MULTILINE)


class StudyError(RuntimeError):
    pass


# DECK VARIANTS
# Each takes the LNA's netlist text and returns it with the output branch's NMOS, which sets the current of P1 and
# P2 through the diode bias_p, taken off PG (its drain on VSS, so it draws nothing) and an ideal source in its place.

def _unhooked(text):
    found = BIAS_LINE.findall(text)
    if len(found) != 1:
        raise StudyError(f"the LNA's netlist has {len(found)} output-branch NMOS lines, not one")
    return BIAS_LINE.sub(lambda match: f"XBIAS_N VSS NG VSS VSS {match.group(1)}", text)


@dataclasses.dataclass(frozen=True)
class fixed_current:
    """The output branch draws amps from PG."""
    amps: float

    def __call__(self, text):
        return _unhooked(text).replace("\n.ends lna", f"\nIPG PG VSS {self.amps:.9g}\n.ends lna")


@dataclasses.dataclass(frozen=True)
class inverse_rb:
    """The output branch draws volts over RB from PG: an ideal source across a copy of the core's resistor cell,
    whose current a unity current-controlled source puts on PG."""
    volts: float

    def __call__(self, text):
        cells = RB_LINE.findall(text)
        if len(cells) != 1:
            raise StudyError(f"the LNA's netlist has {len(cells)} RB lines, not one")
        lines = [f"VREF NREF VSS {self.volts:.9g}", f"XRREF NREF NRS VSS {cells[0]}", "VRSENSE NRS VSS 0",
                 "FPG PG VSS VRSENSE 1"]
        return _unhooked(text).replace("\n.ends lna", "\n" + "\n".join(lines) + "\n.ends lna")


# RUNS

def table():
    found = evaluation.corners()
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise StudyError(f"no corner {', '.join(missing)} in {evaluation.CROSSINGS}")
    return {name: found[name] for name in CORNERS}


def measure(chosen, corner, folder, edit=None, model=None):
    """S21 at 1 GHz, the -3 dB frequency, the largest S11 and NF from the full sweep, the supply current and the
    output branch's current, at one corner."""
    found = evaluation.sweep(chosen, corner, Path(folder) / "sweep", model=model, edit=edit)
    three = evaluation.figures_at(chosen, [corner], Path(folder) / "three", model=model, edit=edit)[corner.name]
    found["branch_ua"] = three["devices"]["bias_n"]["ids"] * 1e6
    if isinstance(edit, inverse_rb):
        found["branch_ua"] = reference_current(Path(folder) / "three" / corner.name / "deck.raw") * 1e6
    return found


def reference_current(raw):
    """The current of inverse_rb's resistor copy at the operating point, from the raw file of its run."""
    plots = [plot for plot in evaluation.RawRead(str(raw), verbose=False).plots
             if plot.get_plot_name() == "Operating Point"]
    if len(plots) != 1:
        raise StudyError(f"{raw} holds {len(plots)} operating points, not one")
    return evaluation.point(plots[0], "i(v.xdut.vrsense)")


def s21_at(chosen, corner, folder, edit, model=None):
    return evaluation.figures_at(chosen, [corner], folder, model=model, edit=edit)[corner.name]


def bisect(low, high, too_low, steps=STEPS, geometric=True):
    """The point between low and high where too_low turns false, by bisection."""
    for _ in range(steps):
        middle = math.sqrt(low * high) if geometric else (low + high) / 2
        if too_low(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high) if geometric else (low + high) / 2


def needed_current(task):
    """The output branch current at one corner that gives the S21 of target, with the scan that brackets it: S21
    at SCAN currents from the core's over SPAN to the core's times SPAN. S21 falls again at high current, where
    the first stage's load resistance falls faster than gm1 rises, so where no current of the scan reaches target
    the current of the scan's largest S21 stands, marked as short."""
    chosen, corner, branch_amps, target, folder = task
    folder = Path(folder)
    scan = []
    for step in range(SCAN):
        amps = branch_amps * SPAN ** (2 * step / (SCAN - 1) - 1)
        figures = s21_at(chosen, corner, folder / "bisect", fixed_current(amps))
        scan.append((amps, figures["s21_1g_db"], figures["idd_ma"]))
    above = [index for index, (_, db, _) in enumerate(scan) if db >= target]
    if not above:
        amps = max(scan, key=lambda entry: entry[1])[0]
    elif above[0] == 0:
        amps = scan[0][0]
    else:
        low, high = scan[above[0] - 1][0], scan[above[0]][0]
        amps = bisect(low, high, lambda value: s21_at(chosen, corner, folder / "bisect",
                                                      fixed_current(value))["s21_1g_db"] < target)
    found = measure(chosen, corner, folder, fixed_current(amps))
    found["branch_ua"] = amps * 1e6
    found["short"] = not above
    found["scan"] = scan
    return corner.name, found


def run_core(task):
    chosen, corner, folder, edit = task
    return corner.name, measure(chosen, corner, folder, edit)


def equal_current_volts(chosen, corner, target_ma, folder):
    """The reference voltage of inverse_rb that gives the supply current target_ma at corner."""
    return bisect(0.01, 2.0, lambda volts: s21_at(chosen, corner, folder, inverse_rb(volts))["idd_ma"] < target_ma)


def capacitance_off(chosen, corner, node, target_ghz, folder):
    """The capacitance in farads to take off node, in the lumped model, for the -3 dB frequency target_ghz at
    corner; more than CAP_SPAN fails."""
    model = evaluation.parasitics()

    def lighter(farads):
        capacitance = dict(model.capacitance)
        capacitance[node] = capacitance[node] - farads
        return dataclasses.replace(model, capacitance=capacitance)

    def short(farads):
        return evaluation.sweep(chosen, corner, folder, model=lighter(farads))["f3db_ghz"] < target_ghz

    if short(CAP_SPAN):
        raise StudyError(f"{CAP_SPAN * 1e15:.0f} fF off {node} does not reach {target_ghz:g} GHz at {corner.name}")
    if not short(0.0):
        return 0.0
    return bisect(0.0, CAP_SPAN, short, CAP_STEPS, geometric=False)


def longer_rf(chosen, factor=RF_STEP):
    """The design with the whole of Rf times factor, by the length of its rppd units."""
    cell = chosen["rf"].cell
    length = rf_length(design.feedback_ohms(chosen) * factor - chosen["rsil"].cell.nominal_ohms())
    return {**chosen, "rf": dataclasses.replace(chosen["rf"], cell=dataclasses.replace(cell, length=length))}


def combined(task):
    """inverse_rb on the design with Rf times factor, its voltage set for the core's supply current at EQUAL_AT."""
    chosen, corners, factor, target_ma, folder = task
    longer = longer_rf(chosen, factor)
    volts = equal_current_volts(longer, corners[EQUAL_AT], target_ma, Path(folder) / "equal")
    return factor, {name: measure(longer, corners[name], Path(folder) / name, inverse_rb(volts))
                    for name in COMBINED_AT}


def neighbours(sizes):
    """(label, sizes) of each searched size of the design point moved one step down and one up."""
    found = []
    for name, (kind, spec) in sizing.VARIABLES.items():
        for sign, label in ((-1, "down"), (1, "up")):
            moved = dict(sizes)
            if kind == "choice":
                index = spec.index(sizes[name]) + sign
                if not 0 <= index < len(spec):
                    continue
                moved[name] = spec[index]
            else:
                step = sizing.STEPS.get(name, 1)
                moved[name] = max(step, int(round(sizes[name] * SENSITIVITY_STEP ** sign / step)) * step)
            found.append((f"{name} {label} to {moved[name]}", moved))
    return found


def three_point(task):
    label, sizes, corners, folder = task
    return label, evaluation.figures_at(sizing.placements(sizes), corners, folder)


def study(extracted_bw, jobs=None, runs=RUNS):
    """Every scheme at every corner, and the budget of the two crossings. extracted_bw is the extraction's -3 dB
    frequency at BANDWIDTH_AT for the design as drawn, which sets the model's target for the capacitance budget."""
    chosen = design.load()
    corners = table()
    runs = Path(runs)
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as workers:
        results["core"] = dict(workers.map(run_core, [(chosen, corner, runs / "core" / name, None)
                                                      for name, corner in corners.items()]))
        target_ma = results["core"][EQUAL_AT]["idd_ma"]
        volts = equal_current_volts(chosen, corners[EQUAL_AT], target_ma, runs / "inverse_rb" / "equal")
        results["inverse_rb"] = dict(workers.map(run_core, [(chosen, corner, runs / "inverse_rb" / name,
                                                             inverse_rb(volts)) for name, corner in corners.items()]))
        target_db = results["core"]["tt"]["s21_1g_db"]
        results["needed"] = dict(workers.map(needed_current, [
            (chosen, corner, results["core"][name]["branch_ua"] * 1e-6, target_db, runs / "needed" / name)
            for name, corner in corners.items()]))
        longer = longer_rf(chosen)
        rf_runs = dict(workers.map(run_core, [(longer, corners[name], runs / "rf" / name, None)
                                              for name in (GAIN_AT, BANDWIDTH_AT)]))
        combined_runs = dict(workers.map(combined, [(chosen, corners, factor, target_ma, runs / f"combined_{factor:g}")
                                                    for factor in COMBINED_RF]))
        sizes = sizing.sizes_of(chosen)
        moves = [("design point", sizes)] + neighbours(sizes)
        sensitivity = dict(workers.map(three_point, [
            (label, moved, [corners[name] for name in SENSITIVITY_AT], runs / "sensitivity" / str(index))
            for index, (label, moved) in enumerate(moves)]))
    offset = results["core"][BANDWIDTH_AT]["f3db_ghz"] - extracted_bw
    budget = {}
    for label, design_point in (("design", chosen), ("longer_rf", longer)):
        for node in ("X", "G3"):
            budget[(label, node)] = capacitance_off(design_point, corners[BANDWIDTH_AT], node, BW_MIN + offset,
                                                    runs / "budget" / f"{label}_{node}")
    return {"results": results, "volts": volts, "target_ma": target_ma, "target_db": target_db,
            "rf": rf_runs, "combined": combined_runs, "sensitivity": sensitivity,
            "moves": [label for label, _ in moves], "rf_ohms": (design.feedback_ohms(chosen), design.feedback_ohms(longer)),
            "offset": offset, "extracted_bw": extracted_bw, "budget": budget}


# SUMMARY

def spread(currents, names):
    """(largest corner, least corner, largest over least) of the supply currents at the corners of names. A corner
    missing, a current that is not a finite number above zero, or an empty list fails."""
    if not names:
        raise StudyError("no corners to compare")
    values = {}
    for name in names:
        if name not in currents:
            raise StudyError(f"no supply current at {name}")
        value = currents[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"the supply current at {name} is {value!r}")
        values[name] = float(value)
    largest = max(names, key=lambda name: (values[name], name))
    least = min(names, key=lambda name: (values[name], name))
    return largest, least, values[largest] / values[least]


# REPORT

def write(found, commit):
    results = found["results"]
    title = "LNA bias study"
    lines = [title, "=" * len(title), "",
             f"Generated by ``{COMMAND}`` (``python -m locwell.lna.bias_study``) at commit {commit}, on the "
             "schematic of ``design/lna.toml`` with the lumped parasitics of ``design/parasitics.toml``, from the "
             "full sweep of the sizing's evaluation deck at each corner. The study decks put an ideal source in "
             "the output branch of the bias; no design carries one.", "",
             "- core: the constant-gm core as drawn.",
             f"- inverse_rb: the output branch's current from {found['volts'] * 1e3:.1f} mV across a copy of the "
             f"core's resistor RB, so that it goes as 1/RB, scaled to the core's {found['target_ma']:.2f} mA at "
             f"{EQUAL_AT}.",
             f"- needed: at each corner the output branch's current that gives the core's S21 at tt, "
             f"{found['target_db']:.2f} dB, for comparison only.", ""]
    header = ["scheme", *CORNERS, "spread, locked corners", "spread, all nine"]
    for label, key, form in (("Supply current (mA)", "idd_ma", "{:.2f}"),
                             ("Output branch current (uA)", "branch_ua", "{:.0f}"),
                             ("S21 at 1 GHz (dB)", "s21_1g_db", "{:.2f}"),
                             ("-3 dB frequency (GHz)", "f3db_ghz", "{:.3f}"),
                             ("Largest S11 (dB)", "s11_max_db", "{:.2f}"),
                             ("Largest NF (dB)", "nf_max_db", "{:.2f}")):
        lines += [label, "-" * len(label), ""]
        body = []
        for scheme in SCHEMES:
            row = [scheme, *(form.format(results[scheme][name][key])
                             + (" (short)" if results[scheme][name].get("short") else "") for name in CORNERS)]
            if key == "idd_ma":
                currents = {name: results[scheme][name]["idd_ma"] for name in CORNERS}
                for names in (LOCKED, CORNERS):
                    high, low, ratio = spread(currents, names)
                    row.append(f"{ratio:.2f} ({high} over {low})")
            else:
                row += ["", ""]
            body.append(row)
        lines += [list_table(header, body), ""]
    heading = "S21 against the output branch's current"
    lines += [heading, "-" * len(heading), "",
              f"The scan of the needed scheme at {GAIN_AT} and {BANDWIDTH_AT}. A figure marked short above is the "
              f"largest S21 of this scan, short of {found['target_db']:.2f} dB.", ""]
    for name in (GAIN_AT, "ss_hot", BANDWIDTH_AT):
        lines += [list_table([f"{name}: branch current (uA)", "supply current (mA)", "S21 at 1 GHz (dB)"],
                             [[f"{amps * 1e6:.0f}", f"{ma:.2f}", f"{db:.2f}"]
                              for amps, db, ma in results["needed"][name]["scan"]]), ""]
    heading = "The two crossings that decide"
    lines += [heading, "-" * len(heading), "",
              f"At equal supply current at {EQUAL_AT}, S21 at {GAIN_AT} and the -3 dB frequency at {BANDWIDTH_AT}, "
              f"against {S21_MIN:g} dB and {BW_MIN:g} GHz.", ""]
    body = [[scheme, f"{results[scheme][EQUAL_AT]['idd_ma']:.2f}", f"{results[scheme][GAIN_AT]['s21_1g_db']:.2f}",
             f"{results[scheme][BANDWIDTH_AT]['f3db_ghz']:.3f}"] for scheme in SCHEMES]
    lines += [list_table(["scheme", f"supply current at {EQUAL_AT} (mA)", f"S21 at {GAIN_AT} (dB)",
                          f"-3 dB at {BANDWIDTH_AT} (GHz)"], body), ""]
    heading = "Budget of the two crossings"
    low, high = found["rf_ohms"]
    core = results["core"]
    lines += [heading, "-" * len(heading), "",
              f"Rf from {low:.0f} to {high:.0f} ohm nominal ({RF_STEP:g} times), the core as drawn:", ""]
    lines += [list_table(["Rf (ohm)", f"S21 at {GAIN_AT} (dB)", f"-3 dB at {BANDWIDTH_AT} (GHz)"], [
        [f"{low:.0f}", f"{core[GAIN_AT]['s21_1g_db']:.2f}", f"{core[BANDWIDTH_AT]['f3db_ghz']:.3f}"],
        [f"{high:.0f}", f"{found['rf'][GAIN_AT]['s21_1g_db']:.2f}", f"{found['rf'][BANDWIDTH_AT]['f3db_ghz']:.3f}"]]),
        ""]
    lines += [f"The model gives {core[BANDWIDTH_AT]['f3db_ghz']:.3f} GHz at {BANDWIDTH_AT} where the extraction "
              f"gives {found['extracted_bw']:.3f} GHz, so the capacitance below is what takes the model to "
              f"{BW_MIN + found['offset']:.3f} GHz, the limit plus that difference. Each node alone, taken off its "
              "capacitance to ground in the lumped model (which may go below the wiring's, as a smaller device "
              "would):", ""]
    lines += [list_table(["Rf (ohm)", "off X alone (fF)", "off G3 alone (fF)"], [
        [f"{ohms:.0f}", f"{found['budget'][(label, 'X')] * 1e15:.1f}", f"{found['budget'][(label, 'G3')] * 1e15:.1f}"]
        for label, ohms in (("design", low), ("longer_rf", high))]), ""]
    heading = "A 1/RB reference with more Rf"
    lines += [heading, "-" * len(heading), "",
              f"inverse_rb on the design with Rf lengthened, its voltage set again for {found['target_ma']:.2f} mA "
              f"at {EQUAL_AT}:", ""]
    lines += [list_table(["Rf over the design's", *(f"{name}: S21 (dB), -3 dB (GHz)" for name in COMBINED_AT)], [
        [f"{factor:g}", *(f"{runs[name]['s21_1g_db']:.2f}, {runs[name]['f3db_ghz']:.3f}" for name in COMBINED_AT)]
        for factor, runs in found["combined"].items()]), ""]
    heading = "Exchange rates at the design point"
    lines += [heading, "-" * len(heading), "",
              f"The core as drawn, each size of the search moved alone, a log size by {SENSITIVITY_STEP:g} times and "
              "a choice by one entry of its list, from the sizing's evaluation at 0.2, 1 and 2 GHz (whose -3 dB "
              "frequency, from those three points, stands about 0.02 GHz above the full sweep's).", ""]
    base = found["sensitivity"]["design point"]
    body = []
    for label in found["moves"]:
        figures = found["sensitivity"][label]
        body.append([label, f"{figures[GAIN_AT]['s21_1g_db']:.2f}", f"{figures[BANDWIDTH_AT]['f3db_ghz']:.3f}",
                     f"{figures['ff_wcs_cold']['f3db_ghz']:.3f}", f"{figures[EQUAL_AT]['idd_ma']:.2f}",
                     f"{figures[GAIN_AT]['s21_1g_db'] - base[GAIN_AT]['s21_1g_db']:+.2f}",
                     f"{figures[BANDWIDTH_AT]['f3db_ghz'] - base[BANDWIDTH_AT]['f3db_ghz']:+.3f}",
                     f"{figures[EQUAL_AT]['idd_ma'] - base[EQUAL_AT]['idd_ma']:+.2f}"])
    lines += [list_table(["size", f"S21 at {GAIN_AT} (dB)", f"-3 dB at {BANDWIDTH_AT} (GHz)",
                          "-3 dB at ff_wcs_cold (GHz)", f"supply current at {EQUAL_AT} (mA)", "S21 moved",
                          "-3 dB moved", "current moved"], body), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares bias schemes of the LNA over its corners and crossings "
                                                 "and writes the study's report.")
    parser.add_argument("--crossings", default=str(CROSSINGS_FOLDER),
                        help=f"the folder of make crossings, whose {BANDWIDTH_AT} run at 1.2 V gives the extraction's "
                             "-3 dB frequency")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--commit", default="")
    args = parser.parse_args(argv)
    commit = args.commit or subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                           capture_output=True, text=True).stdout.strip()
    try:
        extracted_bw = crossings.values(Path(args.crossings) / f"{BANDWIDTH_AT}_1.2", ["bw"])["bw"]
        text = write(study(extracted_bw, args.jobs), commit)
    except (StudyError, EvaluationError, design.DesignError, crossings.CrossingError, ValuesError) as error:
        print(f"bias study: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
