import argparse
import csv
import math
import sys
from dataclasses import replace
from pathlib import Path

from locwell.lna import design, evaluation
from locwell.lna.design import Placement
from locwell.lna.figures import RS, figure_of_merit
from locwell.lna.relations import path_ratio
from locwell.lna.sizing import limits
from locwell.magic import BUILD, ROOT
from locwell.plot import Panel, Series, line_plot
from locwell.primitives.rf_transistor import MIN_FINGER, RfTransistor
from locwell.rst import list_table as table

RUNS = BUILD / "runs" / "study"
RESULTS = ROOT / "doc" / "path_ratio_study.csv"
REPORT = ROOT / "doc" / "path_ratio_study.rst"
PLOT = ROOT / "doc" / "path_ratio_study.png"
COMMAND = "python -m locwell.lna.study"

# SWEEP
# r from 0.1 to 1.5 in steps of 0.1, at three total supply currents: that of the design point at tt and 0.8 and
# 1.2 times it. The study draws nothing at random, so it has no seed; each point is bounded by a count of runs.
RATIOS = tuple(round(0.1 * step, 1) for step in range(1, 16))
LEVELS = (0.8, 1.0, 1.2)
SIZED_AT = "tt"                       # the corner whose operating point sets the sizes
EVALUATED = ("tt", "ss_hot")          # the corners whose figures the study records
CURRENT_CORNER = "ff_hot"             # where the supply row is held; its current is recorded too
RESIZED = ("m2", "m3", "p2")

# RE-SIZING
STEPS = 12                  # runs at most to re-size one point
CURRENT_TOLERANCE = 0.005   # total supply current at tt against its level
RATIO_TOLERANCE = 0.02      # r against its target
FINGER = 2000               # nm, the widest finger of a re-sized device, as in the design point
SLOPE = 0.6                 # d ln gm3 / d ln W3 of M3 at a fixed current, between weak (0) and velocity-saturated
                            # strong inversion (1); the re-sizing converges for any true slope below twice this

# RESULTS
EVALUATIONS = ("two", "full")         # the evaluation at 0.2, 1 and 2 GHz, and the full sweep
FIGURES = ("nf_max_db", "nf_0g2_db", "nf_2g_db", "s21_1g_db", "f3db_ghz", "s11_max_db", "fom")
POINT = ("level", "target_r", "r", "r_paths", "m2_um", "m3_um", "p2_um", "steps", "idd_tt_ma", "idd_ff_hot_ma")
COLUMNS = POINT + tuple(f"{kind}_{corner}_{figure}" for kind in EVALUATIONS for corner in EVALUATED
                        for figure in FIGURES)
DESIGN_LEVEL = "design"


class StudyError(RuntimeError):
    pass


# DEVICES

def total_width(placement):
    return placement.cell.width * placement.cell.fingers * placement.count


def device(like, total):
    """A transistor like the design point's, of total width total (nm) in fingers of at most FINGER, each a
    multiple of 10 nm and at least the primitive's narrowest."""
    fingers = max(1, math.ceil(total / FINGER))
    width = max(MIN_FINGER, int(round(total / fingers / 10)) * 10)
    return RfTransistor(like.polarity, width, fingers, like.length, like.dummies, like.tap, like.bus)


def placed(chosen, widths):
    """The design point with M2, M3 and P2 at the given total widths."""
    trial = dict(chosen)
    for role in RESIZED:
        trial[role] = Placement(device(chosen[role].cell, widths[role]))
    return trial


# RE-SIZING

def reference(figures, chosen):
    """What the re-sizing keeps from the design point: the current density of M3 and its gm over Id there, so that
    M3 keeps its gate-source voltage and OUT its level, and the total supply current."""
    m3 = figures["devices"]["m3"]
    return {"amps_per_nm": abs(m3["ids"]) / total_width(chosen["m3"]), "gm_per_amp": m3["gm"] / abs(m3["ids"]),
            "idd_a": figures["idd_ma"] * 1e-3}


def operating(figures, rf):
    devices = figures["devices"]
    return {"i2": abs(devices["m2"]["ids"]), "i3": abs(devices["m3"]["ids"]), "ip2": abs(devices["p2"]["ids"]),
            "gm2": devices["m2"]["gm"], "gm3": devices["m3"]["gm"], "total": figures["idd_ma"] * 1e-3,
            "r": path_ratio(devices["m2"]["gm"], devices["m3"]["gm"], rf)}


def next_widths(widths, now, target_a, ratio, rf, held, p2_cell):
    """The widths of the next run. M2 takes up the error of the total current, since its current follows its width
    at the gate voltage of M1, and gm2 follows its width. gm3 then follows from r. P2 supplies the share of the M2
    current that leaves M3 at the design point's current density, and at least its smallest size. M3 then takes
    the width that gives gm3 at the current left to it, with gm3 going as W3 to SLOPE times I3 to 1 - SLOPE about
    the last run."""
    i2_target = now["i2"] + target_a - now["total"]
    if i2_target <= 0:
        raise StudyError(f"the total current {target_a * 1e3:.3f} mA leaves M2 no current")
    gm3_target = now["gm2"] * i2_target / now["i2"] * RS / ((RS + rf) * ratio)
    per_nm = now["ip2"] / widths["p2"]
    i3_wanted = min(gm3_target / held["gm_per_amp"], i2_target - per_nm * MIN_FINGER)
    p2 = total_width(Placement(device(p2_cell, widths["p2"] * (i2_target - i3_wanted) / now["ip2"])))
    i3 = i2_target - per_nm * p2
    if i3 <= 0:
        raise StudyError(f"P2 leaves M3 no current at {target_a * 1e3:.3f} mA")
    gain = gm3_target / now["gm3"] / (i3 / now["i3"]) ** (1 - SLOPE)
    return {"m2": widths["m2"] * i2_target / now["i2"], "m3": widths["m3"] * gain ** (1 / SLOPE), "p2": p2}


def resize(chosen, corner, target_a, ratio, folder, held, label):
    """Re-sizes M2, M3 and P2 until the total current at corner lies within CURRENT_TOLERANCE of target_a and r
    within RATIO_TOLERANCE of ratio. Returns the design, its figures at corner and the count of runs. A point that
    does not get there within STEPS runs raises."""
    rf = design.feedback_ohms(chosen)
    widths = {role: total_width(chosen[role]) for role in RESIZED}
    for step in range(1, STEPS + 1):
        trial = placed(chosen, widths)
        widths = {role: total_width(trial[role]) for role in RESIZED}
        figures = evaluation.figures_at(trial, [corner], folder, label)[corner.name]
        now = operating(figures, rf)
        if (abs(now["total"] / target_a - 1) <= CURRENT_TOLERANCE
                and abs(now["r"] / ratio - 1) <= RATIO_TOLERANCE):
            return trial, figures, step
        widths = next_widths(widths, now, target_a, ratio, rf, held, chosen["p2"].cell)
    raise StudyError(f"{label}: no sizes within {STEPS} runs; the last gave r = {now['r']:.4f} and "
                     f"{now['total'] * 1e3:.3f} mA")


# FIGURES OF A POINT

def recorded(figures):
    """The figures that the study records of one evaluation at one corner. For the evaluation at 0.2, 1 and 2 GHz the
    largest NF is that of the three and the bandwidth the one-pole estimate; for the full sweep both come from the
    sweep."""
    found = {"nf_max_db": figures["nf_max_db"], "nf_0g2_db": figures["nf_db"][0.2], "nf_2g_db": figures["nf_db"][2.0],
             "s21_1g_db": figures["s21_1g_db"], "f3db_ghz": figures["f3db_ghz"], "s11_max_db": figures["s11_max_db"]}
    found["fom"] = figure_of_merit(found["s21_1g_db"], found["f3db_ghz"], found["nf_max_db"], figures["pdc_mw"])
    return found


def measure(trial, table, folder, label):
    """Every figure the study records of one design: both evaluations at the EVALUATED corners, the supply current
    at CURRENT_CORNER and the path gains at SIZED_AT."""
    corners = [table[name] for name in EVALUATED + (CURRENT_CORNER,)]
    two = evaluation.figures_at(trial, corners, folder / "two", label)
    row = {"idd_tt_ma": two[SIZED_AT]["idd_ma"], "idd_ff_hot_ma": two[CURRENT_CORNER]["idd_ma"],
           "r_paths": abs(evaluation.path_gains(trial, table[SIZED_AT], folder / "paths", label=label)["ratio"])}
    for name in EVALUATED:
        full = evaluation.sweep(trial, table[name], folder / "full", label)
        for kind, found in (("two", recorded(two[name])), ("full", recorded(full))):
            for figure, value in found.items():
                row[f"{kind}_{name}_{figure}"] = value
    row.update({f"{role}_um": total_width(trial[role]) / 1000 for role in RESIZED})
    return row


def point(task):
    """One point of the sweep, in the calling worker's own folder."""
    level, ratio, held = task
    chosen = design.load()
    table = evaluation.corners()
    folder = evaluation.worker_folder(RUNS / "worker0")
    label = f"path-ratio study, {level} of the current, r = {ratio}"
    trial, figures, steps = resize(chosen, table[SIZED_AT], level * held["idd_a"], ratio, folder / "resize", held,
                                   label)
    row = measure(trial, table, folder, label)
    row.update(level=level, target_r=ratio, steps=steps,
               r=operating(figures, design.feedback_ohms(chosen))["r"])
    return row


def design_row(folder):
    """The design point itself, measured as the points are, and what the re-sizing keeps from it."""
    chosen = design.load()
    table = evaluation.corners()
    corner = table[SIZED_AT]
    figures = evaluation.figures_at(chosen, [corner], folder / "resize", "path-ratio study, design point")[SIZED_AT]
    row = measure(chosen, table, folder, "path-ratio study, design point")
    r = operating(figures, design.feedback_ohms(chosen))["r"]
    row.update(level=DESIGN_LEVEL, target_r=round(r, 4), r=r, steps=0)
    return row, reference(figures, chosen)


def sweep(runs=RUNS, jobs=None):
    row, held = design_row(Path(runs) / "design")
    tasks = [(level, ratio, held) for level in LEVELS for ratio in RATIOS]
    with evaluation.pool(runs, jobs) as workers:
        rows = list(workers.map(point, tasks))
    return [row] + rows


# RESULTS FILE

def text(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}"


def write_results(rows, path=RESULTS):
    lines = [f"# Generated by `{COMMAND} sweep` (make sweep) from locwell/lna/study.py. Do not edit; rerun the "
             "command.", ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(text(row[column]) for column in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_results(path=RESULTS):
    """The rows of a results file. A missing file, column or point, a repeated point, a value that is not a finite
    number, or a point that misses its r or its current raises: no point is ever dropped."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no results file {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = list(csv.reader(lines))
    if not reader or tuple(reader[0]) != COLUMNS:
        raise StudyError(f"{path} does not have the columns {', '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(reader[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise StudyError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row = {}
        for column, field in zip(COLUMNS, fields):
            if column == "level" and field == DESIGN_LEVEL:
                row[column] = field
                continue
            try:
                value = float(field)
            except ValueError:
                raise StudyError(f"{path}: line {number}, {column} is {field!r}, not a number") from None
            if not math.isfinite(value):
                raise StudyError(f"{path}: line {number}, {column} is {field}")
            row[column] = value
        rows.append(row)
    check_points(rows, path)
    return rows


def check_points(rows, path):
    designs = [row for row in rows if row["level"] == DESIGN_LEVEL]
    if len(designs) != 1:
        raise StudyError(f"{path} holds {len(designs)} design points, not one")
    wanted = {(level, ratio) for level in LEVELS for ratio in RATIOS}
    found = [(row["level"], row["target_r"]) for row in rows if row["level"] != DESIGN_LEVEL]
    for key in sorted(set(found)):
        if found.count(key) > 1:
            raise StudyError(f"{path} holds the point {key} {found.count(key)} times")
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        extra = sorted(set(found) - wanted)
        raise StudyError(f"{path} lacks the points {missing}" + (f" and has others {extra}" if extra else ""))
    current = designs[0]["idd_tt_ma"]
    for row in rows:
        if row["level"] == DESIGN_LEVEL:
            continue
        if abs(row["r"] / row["target_r"] - 1) > RATIO_TOLERANCE:
            raise StudyError(f"{path}: the point {row['level']}, {row['target_r']} has r = {row['r']}")
        if abs(row["idd_tt_ma"] / (row["level"] * current) - 1) > CURRENT_TOLERANCE:
            raise StudyError(f"{path}: the point {row['level']}, {row['target_r']} draws {row['idd_tt_ma']} mA")


# ANALYSIS

def least(rows, key):
    """The row with the least value of key; of equal values, the one at the lower target r."""
    if not rows:
        raise StudyError(f"no points to take the least {key} of")
    return min(rows, key=lambda row: (row[key], row["target_r"]))


def greatest(rows, key):
    """The row with the greatest value of key; of equal values, the one at the lower target r."""
    if not rows:
        raise StudyError(f"no points to take the greatest {key} of")
    return min(rows, key=lambda row: (-row[key], row["target_r"]))


def discordant(first, second):
    """How many pairs of points the two lists of values order differently; a pair tied in one list and not in the
    other counts as ordered differently."""
    if len(first) != len(second):
        raise StudyError(f"{len(first)} values against {len(second)}")
    count = 0
    for i in range(len(first)):
        for j in range(i + 1, len(first)):
            sign_first = (first[i] > first[j]) - (first[i] < first[j])
            sign_second = (second[i] > second[j]) - (second[i] < second[j])
            count += sign_first != sign_second
    return count


def level_rows(rows, level):
    return sorted((row for row in rows if row["level"] == level), key=lambda row: row["target_r"])


def summary(rows):
    """For each level and evaluated corner: where the least NF and the greatest figure of merit lie under each
    evaluation, the NF at full cancellation, and how many pairs the two evaluations order differently."""
    found = []
    for level in LEVELS:
        points = level_rows(rows, level)
        for corner in EVALUATED:
            entry = {"level": level, "corner": corner, "pairs": len(points) * (len(points) - 1) // 2}
            for kind in EVALUATIONS:
                nf = f"{kind}_{corner}_nf_max_db"
                fom = f"{kind}_{corner}_fom"
                best = least(points, nf)
                entry[f"{kind}_nf_r"] = best["target_r"]
                entry[f"{kind}_nf"] = best[nf]
                entry[f"{kind}_nf_at_1"] = [row for row in points if row["target_r"] == 1.0][0][nf]
                entry[f"{kind}_fom_r"] = greatest(points, fom)["target_r"]
            for figure in ("nf_max_db", "fom"):
                entry[f"{figure}_discordant"] = discordant([row[f"two_{corner}_{figure}"] for row in points],
                                                           [row[f"full_{corner}_{figure}"] for row in points])
            found.append(entry)
    return found


def gain_bound(rows, level, minimum):
    """The largest target r up to which every point of level meets minimum on S21 at 1 GHz at every evaluated
    corner in the full sweep, or None where the first point misses it."""
    bound = None
    for row in level_rows(rows, level):
        if all(row[f"full_{corner}_s21_1g_db"] >= minimum for corner in EVALUATED):
            bound = row["target_r"]
        else:
            break
    return bound


# REPORT

COLOURS = {0.8: 0x1f77b4, 1.0: 0x2ca02c, 1.2: 0xff7f0e}
DESIGN_COLOUR = 0xd62728


def span(values, form="{:.2f}"):
    low, high = min(values), max(values)
    return form.format(low) if form.format(low) == form.format(high) else f"{form.format(low)} to {form.format(high)}"


def plot(rows, path):
    design_point = [row for row in rows if row["level"] == DESIGN_LEVEL][0]
    panels = []
    for figure, title in (("full_tt_nf_max_db", "largest NF from 0.2 to 2 GHz at tt, full sweep (dB)"),
                          ("full_tt_s21_1g_db", "S21 at 1 GHz at tt, full sweep (dB)")):
        series = []
        for level in LEVELS:
            points = level_rows(rows, level)
            series.append(Series(f"{level:.1f} of the design current", [row["r"] for row in points],
                                 [row[figure] for row in points], COLOURS[level]))
        series.append(Series(f"design point, r = {design_point['r']:.3f}", [design_point["r"]],
                             [design_point[figure]], DESIGN_COLOUR, line=False, marker=14))
        panels.append(Panel(title, series))
    line_plot(path, panels, "path-gain ratio r = gm2 Rs / ((Rs + Rf) gm3)")


def write_report(rows, out=REPORT, picture=PLOT):
    design_point = [row for row in rows if row["level"] == DESIGN_LEVEL][0]
    found = summary(rows)
    s21_minimum = limits()["s21_1g_db"][1]
    plot(rows, picture)
    run = (f"``{COMMAND} sweep`` (``make sweep``), which wrote ``{RESULTS.relative_to(ROOT)}``")
    lines = [f"Generated by ``{COMMAND} report`` (``make sweep``) from ``{RESULTS.relative_to(ROOT)}``. Every "
             f"figure below comes from the sweep run {run}.", ""]

    lines += ["Method", "~~~~~~", "",
              "The wideband LNA thesis claims that a small deliberate mismatch of the two noise paths gives a lower "
              "NF than full cancellation (Section 4.4.2, Figure 4-12). The study sweeps the path-gain ratio "
              "r = gm2 Rs / ((Rs + Rf) gm3) of the relations, where r = 1 is full cancellation, from "
              f"{RATIOS[0]} to {RATIOS[-1]} in {len(RATIOS)} points, at {len(LEVELS)} total supply currents: that of "
              f"the design point at {SIZED_AT} ({design_point['idd_tt_ma']:.2f} mA) and "
              f"{' and '.join(f'{level:g}' for level in LEVELS if level != 1.0)} times it.", "",
              "M1, P1, Rf, the bias cell and the model of the layout stay as in the design point, so the input match "
              "stays fixed. At each point M2, M3 and P2 are re-sized on the transistor-level schematic with the real "
              f"bias, at {SIZED_AT}: M2 shares the gate voltage of M1, so its width sets its current and takes up "
              "the error of the total current; gm3 then follows from r. M3 keeps the design point's current "
              "density, so that OUT keeps its level, and P2 supplies the rest of the M2 current; where M3 would need "
              "more current than M2 carries, P2 goes to its smallest size and M3 widens instead. Each point stops "
              f"when the total current lies within {CURRENT_TOLERANCE:.1%} of its level and r within "
              f"{RATIO_TOLERANCE:.0%} of its target, after at most {STEPS} runs; one that does not get there fails "
              "the sweep. Nothing is drawn at random, so the study has no seed. The points run in a process pool, "
              "each worker in a run folder of its own.", "",
              "Each point is then evaluated twice at tt and ss_hot: with the sizing search's evaluation at 0.2, 1 "
              "and 2 GHz (its NF is the largest of the three and its bandwidth the one-pole estimate from the fall "
              "at 2 GHz), and with a full sweep from 10 MHz to 10 GHz at 20 points a decade and noise from 0.2 to "
              "2 GHz. The figure of merit is the thesis's, S21 (dB) times bandwidth (GHz) over NF (dB) times power "
              "(mW). The supply current at ff_hot, where the specification holds it, is recorded beside. r from the "
              "path gains is measured by a test current into X at 0.2 GHz at tt, with the output split between the "
              "path through X and M3 and the path through IN and M2.", ""]

    lines += ["Where the least NF lies", "~~~~~~~~~~~~~~~~~~~~~~~~", "",
              f"Per level and corner, under each evaluation: the target r of the least NF and of the greatest figure "
              f"of merit, the least NF and the NF at r = 1, and how many of the pairs of points the two evaluations "
              f"order differently by NF and by figure of merit.", ""]
    header = ["level", "corner", "r of least NF, two / full", "least NF (dB), two / full",
              "NF at r = 1 (dB), two / full", "r of greatest FOM, two / full", "pairs ordered differently, NF",
              "pairs ordered differently, FOM"]
    table_rows = []
    for entry in found:
        table_rows.append([f"{entry['level']:.1f}", entry["corner"],
                           f"{entry['two_nf_r']:g} / {entry['full_nf_r']:g}",
                           f"{entry['two_nf']:.2f} / {entry['full_nf']:.2f}",
                           f"{entry['two_nf_at_1']:.2f} / {entry['full_nf_at_1']:.2f}",
                           f"{entry['two_fom_r']:g} / {entry['full_fom_r']:g}",
                           f"{entry['nf_max_db_discordant']} of {entry['pairs']}",
                           f"{entry['fom_discordant']} of {entry['pairs']}"])
    lines.append(table(header, table_rows))

    lines += [f".. image:: {Path(picture).name}", "   :alt: NF and S21 against r at the three currents", ""]

    lines += ["Conclusion", "~~~~~~~~~~", ""]
    lines += conclusion(rows, found, design_point, s21_minimum)

    lines += ["Points", "~~~~~~", "",
              "The sizes of every point, r from the relations and from the path gains, the runs the re-sizing "
              "took, and the supply current at tt and at ff_hot.", ""]
    header = ["level", "target r", "r", "r, path gains", "M2 (um)", "M3 (um)", "P2 (um)", "runs",
              "current tt (mA)", "current ff_hot (mA)"]
    ordered = [design_point] + [row for level in LEVELS for row in level_rows(rows, level)]
    table_rows = []
    for row in ordered:
        level = "design point" if row["level"] == DESIGN_LEVEL else f"{row['level']:.1f}"
        target = "" if row["level"] == DESIGN_LEVEL else f"{row['target_r']:g}"
        table_rows.append([level, target, f"{row['r']:.3f}", f"{row['r_paths']:.3f}", f"{row['m2_um']:.2f}",
                           f"{row['m3_um']:.2f}", f"{row['p2_um']:.2f}", f"{int(row['steps'])}",
                           f"{row['idd_tt_ma']:.3f}", f"{row['idd_ff_hot_ma']:.3f}"])
    lines.append(table(header, table_rows))

    for corner in EVALUATED:
        title = f"Figures at {corner}"
        lines += [title, "~" * len(title), "",
                  "Each figure under the evaluation at 0.2, 1 and 2 GHz (two) and under the full sweep (full).", ""]
        header = ["level", "target r", "largest NF (dB), two / full", "NF at 0.2 GHz (dB), two / full",
                  "NF at 2 GHz (dB), two / full", "S21 at 1 GHz (dB), two / full", "-3 dB (GHz), two / full",
                  "largest S11 (dB), two / full", "FOM, two / full"]
        table_rows = []
        for row in ordered:
            level = "design point" if row["level"] == DESIGN_LEVEL else f"{row['level']:.1f}"
            target = f"{row['r']:.3f}" if row["level"] == DESIGN_LEVEL else f"{row['target_r']:g}"
            cells = [level, target]
            for figure, form in (("nf_max_db", "{:.3f}"), ("nf_0g2_db", "{:.3f}"), ("nf_2g_db", "{:.3f}"),
                                 ("s21_1g_db", "{:.2f}"), ("f3db_ghz", "{:.2f}"), ("s11_max_db", "{:.2f}"),
                                 ("fom", "{:.3f}")):
                cells.append(" / ".join(form.format(row[f"{kind}_{corner}_{figure}"]) for kind in EVALUATIONS))
            table_rows.append(cells)
        lines.append(table(header, table_rows))
    Path(out).write_text("\n".join(lines))


def conclusion(rows, found, design_point, s21_minimum):
    """Plain sentences on the claim, the power, the two evaluations and the design point, each from the figures."""
    full = [entry["full_nf_r"] for entry in found]
    gaps = [entry["full_nf_at_1"] - entry["full_nf"] for entry in found]
    below = all(r < 1.0 for r in full) and all(gap > 0 for gap in gaps)
    lines = []
    if below:
        lines.append(f"A mismatch of the two paths gives a lower NF than full cancellation at every current and at "
                     f"both corners: the least NF lies at r = {span(full, '{:g}')}, and full cancellation is "
                     f"{span(gaps)} dB worse. ")
        if min(full) >= 0.8:
            lines[-1] += "The mismatch is small, as the thesis argues."
        else:
            middle = [entry for entry in found if entry["level"] == 1.0 and entry["corner"] == SIZED_AT][0]
            points = {row["target_r"]: row for row in level_rows(rows, 1.0)}
            lines[-1] += (f"The mismatch is not small, though: at r = {span(full, '{:g}')} the path through M2 "
                          "carries well under half of the path through M3. At a fixed current a larger r needs a "
                          "smaller gm3, and the gain falls with it: at the design current S21 at 1 GHz at "
                          f"{SIZED_AT} is {points[middle['full_nf_r']][f'full_{SIZED_AT}_s21_1g_db']:.2f} dB at the "
                          f"optimum and {points[1.0][f'full_{SIZED_AT}_s21_1g_db']:.2f} dB at r = 1. On this process "
                          "the claim holds in its direction but not in its size.")
    else:
        lines.append(f"The claim does not hold on this process: the least NF lies at r = {span(full, '{:g}')}, "
                     f"with full cancellation {span(gaps)} dB from it.")
    lines.append("")
    for corner in EVALUATED:
        moves = [entry["full_nf_r"] for entry in found if entry["corner"] == corner]
        if len(set(moves)) == 1:
            lines.append(f"At {corner} the optimum does not move with power: it stays at r = {moves[0]:g}.")
        else:
            steps = ", ".join(f"{r:g} at {level:.1f}" for level, r in zip(LEVELS, moves))
            direction = "rises" if moves == sorted(moves) else ("falls" if moves == sorted(moves, reverse=True)
                                                                else "moves")
            lines.append(f"At {corner} the optimum {direction} with the current: r = {steps} of the design "
                         "current.")
    lines.append("")
    same_nf = all(entry["two_nf_r"] == entry["full_nf_r"] for entry in found)
    nf_pairs = sum(entry["nf_max_db_discordant"] for entry in found)
    fom_pairs = sum(entry["fom_discordant"] for entry in found)
    total = sum(entry["pairs"] for entry in found)
    fom_same = all(entry["two_fom_r"] == entry["full_fom_r"] for entry in found)
    at_edge = all(abs(row[f"full_{corner}_nf_max_db"] - row[f"full_{corner}_nf_2g_db"]) < 5e-4
                  for row in rows for corner in EVALUATED)
    text = (f"The two evaluations {'agree' if same_nf else 'do not agree'} on where the least NF lies, and order "
            f"{nf_pairs} of {total} pairs of points differently by NF")
    if at_edge:
        text += (". At every point the NF is largest at 2 GHz, a frequency that both evaluations hold exactly, so "
                 "their largest NF is the same figure")
    text += (f". By figure of merit they order {fom_pairs} of {total} pairs differently and "
             f"{'agree' if fom_same else 'do not agree'} on where it is greatest, because the one-pole bandwidth "
             "of the evaluation at three frequencies departs from the swept one as r moves.")
    lines += [text, ""]
    r_paths = max(abs(row["r_paths"] / row["r"] - 1) for row in rows)
    lines += [f"r from the path gains lies within {r_paths:.1%} of r from the relations at every point.", ""]
    bound = gain_bound(rows, 1.0, s21_minimum)
    bound_text = (f"only up to r = {bound:g}" if bound is not None
                  else f"at none of the points")
    lines += [f"The design point, at r = {design_point['r']:.3f}, lies below the NF optimum at its own current "
              f"because S21 binds: at that current the full sweep meets the S21 row ({s21_minimum:g} dB at 1 GHz) "
              f"at tt and ss_hot {bound_text}. Moving towards the optimum would trade the gain row for NF that "
              "the NF row does not need.", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="The path-gain ratio study of the LNA: sweep re-sizes and simulates "
                                                 "every point and writes the results file; report writes the report "
                                                 "and its plot from that file.")
    parser.add_argument("step", choices=("sweep", "report"))
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--plot", default=str(PLOT))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        if args.step == "sweep":
            write_results(sweep(Path(args.runs), args.jobs), args.results)
            print(f"study: {args.results}")
        else:
            rows = read_results(args.results)
            write_report(rows, Path(args.out), Path(args.plot))
            print(f"study: {args.out} and {args.plot}")
    except Exception as error:
        parser.exit(1, f"study: {type(error).__name__}: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
