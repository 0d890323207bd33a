import argparse
import math
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from locwell.lna import evaluation
from locwell.lna.design import DESIGN, ROLES, Placement, fields, primitive_name
from locwell.lna.evaluation import LIMITS, corners, pool, worker_folder
from locwell.lna.figures import RS, figure_of_merit
from locwell.lna.relations import cancelling_gm2, relations
from locwell.magic import BUILD
from locwell.primitives import catalog
from locwell.primitives.cap_cmim_array import CapCmimArray
from locwell.primitives.current_mirror import CurrentMirror
from locwell.primitives.rf_transistor import RfTransistor
from locwell.primitives.rppd_array import RppdArray
from locwell.primitives.rsil_array import RsilArray

RUNS = BUILD / "runs" / "sizing"
COMMAND = "python -m locwell.lna.sizing"

# TARGETS
# The design margins at the locked corners: S21 and bandwidth at tt and ss_hot as the extracted layout must give
# them, NF worst case, and the supply current at the fast corners. The budget gives S11 no margin, so its target is
# the specification's limit.
S21_MIN = 12.3        # dB at 1 GHz
BW_MIN = 2.2          # GHz
S11_MAX = -8.0        # dB
NF_MAX = 3.5          # dB
IDD_MAX = 11.4        # mA
# A figure of this evaluation must hold the bound below for the specification's limit to hold after extraction.
# Each bound is the limit moved by what the extraction gave against this evaluation of the same point, on the layout
# with the silicided share in Rf (design notes, Rounds over the crossings). The extraction drew 0.17 to 0.22 mA more,
# so IDD_LIMIT keeps 0.13 mA more. The -3 dB frequency from three points stood 0.069 to 0.093 GHz above the
# extraction's at ss_hot, ss_cold and ff_wcs_cold, where the 2 GHz row binds. S21 lay below the extraction's by 0.037
# to 0.10 dB at 85 C and 27 C and by 0.13 to 0.19 dB at -40 C, where the silicided share's heads, which Magic writes
# without their temperature coefficient, keep more of their value, so its bound goes by the corner's temperature.
IDD_LIMIT = 11.65     # mA
BW_LIMIT = 2.095      # GHz
S21_LIMITS = {-40: 11.87, 27: 11.9, 85: 11.96}     # dB
MODEL_LIMITS = {"idd_ma": IDD_LIMIT, "f3db_ghz": BW_LIMIT}
HEADROOM = {"m1": 0.08, "m2": 0.08, "m3": 0.08, "p1": 0.08, "p2": 0.08,
            "core_p_ref": 0.05, "core_p_out": 0.05, "core_n": 0.05, "core_k": 0.05, "bias_n": 0.05, "bias_p": 0.05}
COUPLING_CORNER_MAX = 10e6
CC_OVER_G3_MIN = 10.0
BRANCH_MAX = 0.01     # the start-up branch over the core current, the specification's own row
CONSTRAINED = ("tt", "ss_hot")
CURRENT_CORNERS = ("ff_hot", "ff_cold")

# The crossings of the operating range at 1.2 V and ss with typical passives at 85 C, corners of
# signoff/lna_crossings.toml or of the configurations it includes. Every binding row is held there at the
# specification's limit, with the bounds of model_limit, and S21 has a target 0.05 dB over the limit. The
# bandwidth's target stands just over BW_LIMIT.
CROSSINGS = ("ss_cold", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot", "ss_typ_hot")
CROSSING_TARGETS = {"s21_1g_db": ("min", 12.05), "f3db_ghz": ("min", 2.1), "s11_max_db": ("max", -8.0),
                    "nf_max_db": ("max", 4.0), "idd_ma": ("max", 12.0)}
# Crossings where no binding row holds, read for their floors alone
FLOORED = ("ss_cold_1v08",)
SEARCHED = CONSTRAINED + CURRENT_CORNERS + CROSSINGS + FLOORED
# The crossings that signoff/lna_crossings.toml names itself and nothing gates on. The others are corners of
# signoff/lna.toml, where CI holds every binding row, and a miss there ranks with a miss at a locked corner.
LISTED = ("ss_cold", "ss_bcs_hot") + FLOORED

# Three crossings missed a row when the silicided share was drawn, and stood in signoff/pending at 1.969 GHz at
# ss_cold, 11.46 dB at ss_bcs_hot, and 11.25 dB and 1.927 GHz at ss_cold at 1.08 V after extraction. A candidate may
# take none of them further from its limit than that figure less a tenth of its shortfall. Each floor is that bound moved by this evaluation's
# offset from the extraction there on the layout with the silicided share (0.087 GHz above, 0.076 dB below, and
# 0.138 dB below and 0.088 GHz above at 1.08 V); one under its floor misses a rule, beside the limit.
FLOORS = {("ss_cold", "f3db_ghz"): 2.053, ("ss_bcs_hot", "s21_1g_db"): 11.33,
          ("ss_cold_1v08", "s21_1g_db"): 11.037, ("ss_cold_1v08", "f3db_ghz"): 2.008}

# SEARCH
SEED = 20261223
# The first round draws its count wide around the start point. Each later round draws locally around the best so
# far, within its spread.
ROUNDS = ((192, 2.5),) + tuple((48, spread) for spread in (1.5, 1.35, 1.25, 1.18, 1.12, 1.08))
# Once the search is fed from an extraction, every round draws locally, from the design point that was extracted.
# 128 candidates at the eleven corners of SEARCHED are 1,408 evaluations, against 1,920 for the 480 candidates at
# four corners that the search drew before the crossings joined it, which took 640 s of the pytest run on two cores.
CLOSURE_ROUNDS = tuple((32, spread) for spread in (1.25, 1.15, 1.08, 1.04))
MOVE = 0.3                  # chance that a local draw moves each size
PATH_RATIO_START = 0.2      # the planning point's ratio, where gain and not noise binds

# The start point turns transconductance into fingers with the figures of one 2 um finger at L = 0.13 um near
# 10 uA/um at tt (gm/Id about 13.7), and current into P1 and P2 fingers at an assumed 54 uA a finger.
GM_PER_FINGER = 0.27e-3
GM_OVER_ID = 13.7
CORE_PER_FINGER = 54e-6

# FIXED PART OF THE DESIGN
NMOS_FINGER = 2000
PMOS_FINGER = 2000
RF_WIDTH = 2000
RF_UNITS = 2
RSIL_WIDTH = 1000       # the silicided share of Rf, two units in series
RSIL_UNITS = 2
RSIL_START = 150        # ohm of Rf in the silicided share at the start point
CC_UNIT = 12000
CC_ROWS = 2
CORE_RESISTOR_WIDTH = 1000
CORE_P_LENGTH = 500
FIXED = {
    "rb3": Placement(RppdArray(1000, 20000, 4)),
    "rg1": Placement(RppdArray(1000, 20000, 4)),
    "rg2": Placement(RppdArray(1000, 20000, 4)),
    "cg2": Placement(CapCmimArray(10000, 10000, 2, 2)),
    "su": Placement(RfTransistor("n", 1000, 2)),
    "sense": Placement(RfTransistor("n", 2000, 4)),
    "pullup": Placement(RfTransistor("p", 500, 1, 20000)),
    "decap": Placement(catalog.DECAPS[-1]),
}

# SEARCHED SIZES
# Fingers of M1, M2, M3, P1 and P2, the unit lengths of Rf's rppd and silicided parts and of the core resistor in
# nm, the columns of Cc and of P1's gate filter, which must hold P1's gate against the signal that its Cgd couples
# from X, the gate length, fingers and count of degenerated cells of the bias core's NMOS, the reference fingers of
# its PMOS mirror, the fingers of the output branch's PMOS, and the gate length of P1, P2 and that PMOS. A "log"
# size stays between the start point times its two factors; a "choice" takes an entry of its list.
VARIABLES = {
    "m1": ("log", (0.5, 2.5)),
    "m2": ("log", (0.5, 2.5)),
    "m3": ("log", (0.5, 2.5)),
    "p1": ("log", (0.5, 2.5)),
    "p2": ("log", (0.3, 2.5)),
    "rf": ("log", (0.7, 2.4)),
    "rsil": ("log", (0.3, 3.0)),
    "cc": ("choice", (3, 4, 5, 6, 7, 8)),
    "cg1": ("choice", (2, 3, 4, 6, 8)),
    "core_length": ("choice", (130, 200, 300, 400, 500)),
    "core_ratio": ("choice", (2, 3, 4, 6, 8)),
    "core_fingers": ("choice", (4, 8, 16, 32)),
    "core_p_fingers": ("choice", (2, 4, 6, 8)),
    "bias_p_fingers": ("choice", (2, 4, 6, 8, 12, 16)),
    "p_length": ("choice", (200, 300, 400, 500)),
    "rb": ("log", (0.3, 4.0)),
}
SIZES = tuple(VARIABLES)
STEPS = {"rf": 100, "rsil": 100, "rb": 100}      # nm

# The start point's bias core and Cc, which the relations do not give
START_CHOICES = {"cc": 4, "cg1": 4, "core_length": 300, "core_ratio": 4, "core_fingers": 4, "core_p_fingers": 4,
                 "bias_p_fingers": 4, "p_length": 300, "rb": 2200}


class SizingError(RuntimeError):
    pass


# CANDIDATES

def placements(sizes):
    """Every placement of the LNA for one set of searched sizes."""
    missing = [name for name in SIZES if name not in sizes]
    if missing:
        raise SizingError(f"sizes missing {missing}")
    core = RfTransistor("n", NMOS_FINGER, sizes["core_fingers"], sizes["core_length"])
    resistor = RppdArray(CORE_RESISTOR_WIDTH, sizes["rb"], 1)
    devices = {
        "m1": Placement(RfTransistor("n", NMOS_FINGER, sizes["m1"], dummies=True)),
        "rf": Placement(RppdArray(RF_WIDTH, sizes["rf"], RF_UNITS, "parallel")),
        "rsil": Placement(RsilArray(RSIL_WIDTH, sizes["rsil"], RSIL_UNITS)),
        "p1": Placement(RfTransistor("p", PMOS_FINGER, sizes["p1"], sizes["p_length"], dummies=True)),
        "m2": Placement(RfTransistor("n", NMOS_FINGER, sizes["m2"], dummies=True)),
        "cc": Placement(CapCmimArray(CC_UNIT, CC_UNIT, CC_ROWS, sizes["cc"])),
        "cg1": Placement(CapCmimArray(CC_UNIT, CC_UNIT, CC_ROWS, sizes["cg1"])),
        "m3": Placement(RfTransistor("n", NMOS_FINGER, sizes["m3"], dummies=True)),
        "p2": Placement(RfTransistor("p", PMOS_FINGER, sizes["p2"], sizes["p_length"], dummies=True)),
        "core_p": Placement(CurrentMirror("p", PMOS_FINGER, CORE_P_LENGTH, sizes["core_p_fingers"], 1)),
        "bias_n": Placement(core),
        "bias_p": Placement(RfTransistor("p", PMOS_FINGER, sizes["bias_p_fingers"], sizes["p_length"])),
        "core_n": Placement(core),
        "core_k": Placement(core, sizes["core_ratio"]),
        "rb": Placement(resistor),
        "rs": Placement(resistor),
    }
    devices.update(FIXED)
    return {role: devices[role] for role in ROLES}


def sizes_of(chosen):
    """The searched sizes of a design point, read back from its placements. A design point that placements() would
    not rebuild exactly is not one that this search wrote."""
    try:
        sizes = {
            "m1": chosen["m1"].cell.fingers, "m2": chosen["m2"].cell.fingers, "m3": chosen["m3"].cell.fingers,
            "p1": chosen["p1"].cell.fingers, "p2": chosen["p2"].cell.fingers, "rf": chosen["rf"].cell.length,
            "rsil": chosen["rsil"].cell.length,
            "cc": chosen["cc"].cell.columns, "cg1": chosen["cg1"].cell.columns,
            "core_length": chosen["core_n"].cell.length, "core_ratio": chosen["core_k"].count,
            "core_fingers": chosen["core_n"].cell.fingers,
            "core_p_fingers": chosen["core_p"].cell.ref_fingers, "bias_p_fingers": chosen["bias_p"].cell.fingers,
            "p_length": chosen["p1"].cell.length, "rb": chosen["rb"].cell.length,
        }
    except (KeyError, AttributeError) as error:
        raise SizingError(f"the design point lacks {error}") from None
    if placements(sizes) != chosen:
        raise SizingError("the design point differs from what the search would build from its own sizes")
    return sizes


def unit_length(kind, width, units, connection, ohms):
    """Unit length in nm, rounded to 100 nm, that gives ohms from units of a resistor array kind and width joined by
    connection, by the array's own sheet and head figures."""
    unit = ohms * units if connection == "parallel" else ohms / units
    length = (unit - 2 * kind.head / (width / 1000)) * width / kind.sheet
    return int(round(length / 100)) * 100


def rf_length(ohms):
    """Unit length in nm that gives ohms from Rf's RF_UNITS parallel rppd units."""
    return unit_length(RppdArray, RF_WIDTH, RF_UNITS, "parallel", ohms)


def rsil_length(ohms):
    """Unit length in nm that gives ohms from the RSIL_UNITS silicided units in series."""
    return unit_length(RsilArray, RSIL_WIDTH, RSIL_UNITS, "series", ohms)


def start_point(s21_db=S21_MIN, ratio=PATH_RATIO_START):
    """Sizes from the relations: gm1 = 1/Rs for the match, gm3 equal to the load conductance, M2 at the path ratio
    and Rf from the gain target, RSIL_START of it in the silicided share."""
    gm1 = 1 / RS
    gm3 = 1 / RS
    target = 10 ** (s21_db / 20)
    # S21 = gm3 ((A - 1) + r (1 + A)) / (gm3 + 1/Rs) with A = Rf/Rs, solved for A
    a = (target * (gm3 + 1 / RS) / gm3 + 1 - ratio) / (1 + ratio)
    rf = a * RS
    gm2 = ratio * cancelling_gm2(gm3, rf)
    current = {name: gm / GM_OVER_ID for name, gm in (("m1", gm1), ("m2", gm2), ("m3", gm3))}
    sizes = {name: max(2, round(gm / GM_PER_FINGER)) for name, gm in (("m1", gm1), ("m2", gm2), ("m3", gm3))}
    sizes["p1"] = max(2, round(current["m1"] / CORE_PER_FINGER))
    sizes["p2"] = max(2, round((current["m2"] - current["m3"]) / CORE_PER_FINGER))
    sizes["rsil"] = rsil_length(RSIL_START)
    sizes["rf"] = rf_length(rf - RsilArray(RSIL_WIDTH, sizes["rsil"], RSIL_UNITS).nominal_ohms())
    sizes.update(START_CHOICES)
    return sizes


def draw(rng, centre, spread, wide=False):
    """One candidate. A wide draw takes every "log" size log-uniform within a factor spread of the centre and every
    "choice" from its whole list. A local draw moves each size with the chance MOVE, and at least one: a "log" size
    within the factor spread, a "choice" to a neighbouring entry of its list. Every "log" size stays within its
    bounds around the start point."""
    start = start_point()
    names = list(VARIABLES)
    moved = {name for name in names if wide or rng.uniform() < MOVE}
    if not moved:
        moved = {names[int(rng.integers(len(names)))]}
    sizes = {}
    for name, (kind, spec) in VARIABLES.items():
        if name not in moved:
            sizes[name] = centre[name]
        elif kind == "choice":
            if wide:
                sizes[name] = int(rng.choice(spec))
            else:
                position = min(max(spec.index(centre[name]) + int(rng.choice((-1, 1))), 0), len(spec) - 1)
                sizes[name] = spec[position]
        else:
            low, high = (start[name] * factor for factor in spec)
            value = centre[name] * math.exp(rng.uniform(-math.log(spread), math.log(spread)))
            value = min(max(value, low), high)
            step = STEPS.get(name, 1)
            sizes[name] = max(step, int(round(value / step)) * step)
    return sizes


# EVALUATION

@dataclass
class Result:
    index: int
    sizes: dict
    figures: dict = field(default_factory=dict)
    error: str = ""


def evaluate(index, sizes, corner_set, folder=None):
    """Simulates one candidate at each corner of corner_set. Any failure is the candidate's error, never a pass."""
    result = Result(index, dict(sizes))
    try:
        folder = Path(folder) if folder else worker_folder(RUNS / "worker0")
        result.figures = evaluation.figures_at(placements(sizes), corner_set, folder, f"sizing candidate {index}")
    except Exception as error:
        result.error = f"{type(error).__name__}: {error}"
    return result


def _evaluate(task):
    return evaluate(*task)


# JUDGEMENT

@dataclass(frozen=True)
class Miss:
    what: str         # corner.figure, corner.headroom.device or a rule
    value: object
    bound: str        # the target missed, as ">= 12.8"
    hard: bool        # the specification's limit or a rule of the architecture is missed, not only a margin
    limit: str = ""   # the specification's limit, where it is missed too


def limits(path=LIMITS):
    """The specification's limits on the figures that the search holds, from the locked limits file."""
    data = tomllib.loads(Path(path).read_text())
    rows = {entry["name"]: entry for entry in data.get("spec", [])}
    found = {}
    for row, figure, side in (("s21_1g", "s21_1g_db", "min"), ("bw", "f3db_ghz", "min"),
                              ("s11", "s11_max_db", "max"), ("nf", "nf_max_db", "max"), ("idd", "idd_ma", "max")):
        if row not in rows or side not in rows[row]:
            raise SizingError(f"{path} gives no {side} for row {row}")
        found[figure] = (side, float(rows[row][side]))
    return found


TARGETS = {"s21_1g_db": ("min", S21_MIN), "f3db_ghz": ("min", BW_MIN), "s11_max_db": ("max", S11_MAX),
           "nf_max_db": ("max", NF_MAX), "idd_ma": ("max", IDD_MAX)}


def coupling_corner(chosen):
    """Corner of Cc with Rb3, in Hz, from their nominal values."""
    ohms = chosen["rb3"].cell.nominal_ohms()
    farads = chosen["cc"].cell.nominal_ff() * 1e-15
    return 1 / (2 * math.pi * ohms * farads)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def holds(value, side, bound):
    """A comparison that only a finite number can pass."""
    if not number(value):
        return False
    return value >= bound if side == "min" else value <= bound


def model_limit(name, limit_table, temp=None):
    """(side, bound) that a figure of this evaluation at a corner of temperature temp must hold for the
    specification's limit to hold after extraction: MODEL_LIMITS or S21_LIMITS where the extraction has been measured
    against this evaluation, else the limit."""
    side, bound = limit_table[name]
    if name == "s21_1g_db":
        return side, S21_LIMITS.get(temp, bound)
    return side, MODEL_LIMITS.get(name, bound)


def misses(result, limit_table=None):
    """Each target that the candidate misses. An error, a missing figure or a value that is not finite is a hard
    miss, never a pass."""
    limit_table = limit_table or limits()
    if result.error:
        return [Miss("run", result.error, "no error", True)]
    found = []

    def need(corner, name, targets=TARGETS):
        side, target = targets[name]
        value = result.figures.get(corner, {}).get(name)
        if not holds(value, side, target):
            sign = ">=" if side == "min" else "<="
            bound = model_limit(name, limit_table, result.figures.get(corner, {}).get("temp"))
            hard = not holds(value, *bound)
            limit = f"{sign} {bound[1]:g}" if hard else ""
            found.append(Miss(f"{corner}.{name}", value, f"{sign} {target:g}", hard, limit))

    for corner in CONSTRAINED:
        for name in ("s21_1g_db", "f3db_ghz", "s11_max_db", "nf_max_db"):
            need(corner, name)
    for corner in CURRENT_CORNERS:
        need(corner, "idd_ma")
    for corner in CROSSINGS:
        for name in CROSSING_TARGETS:
            need(corner, name, CROSSING_TARGETS)
    for (corner, name), floor in FLOORS.items():
        value = result.figures.get(corner, {}).get(name)
        if not holds(value, "min", floor):
            found.append(Miss(f"{corner}.{name}", value, f">= {floor:g}", True, f">= {floor:g}"))
    for corner in CONSTRAINED + CURRENT_CORNERS:
        figures = result.figures.get(corner, {})
        branch = figures.get("v_sr", math.nan) / figures["v_nr"] if number(figures.get("v_nr")) else None
        if not holds(branch, "max", BRANCH_MAX):
            found.append(Miss(f"{corner}.branch_ratio", branch, f"<= {BRANCH_MAX:g}", True, f"<= {BRANCH_MAX:g}"))
        at_op = {name: device.get("vsat") for name, device in figures.get("devices", {}).items()}
        for when, values in (("headroom", at_op), ("headroom_low", figures.get("headroom_low", {}))):
            held = {name: value for name, value in values.items() if name in HEADROOM}
            if set(held) != set(HEADROOM):
                found.append(Miss(f"{corner}.{when}", None, "figures of every device", True))
            for name, value in held.items():
                if not holds(value, "min", HEADROOM[name]):
                    # out of saturation is a miss of the architecture's rule, not only of its margin
                    hard = not holds(value, "min", 0.0)
                    found.append(Miss(f"{corner}.{when}.{name}", value, f">= {HEADROOM[name]:g}", hard,
                                      ">= 0" if hard else ""))
    try:
        chosen = placements(result.sizes)
    except Exception as error:
        return found + [Miss("sizes", str(error), "a valid design", True)]
    corner_hz = coupling_corner(chosen)
    if not holds(corner_hz, "max", COUPLING_CORNER_MAX):
        found.append(Miss("cc_rb3_corner_hz", corner_hz, f"<= {COUPLING_CORNER_MAX:g}", True))
    cc_ff = chosen["cc"].cell.nominal_ff()
    for corner in CONSTRAINED:
        g3 = result.figures.get(corner, {}).get("g3_ff")
        ratio = cc_ff / g3 if number(g3) and g3 > 0 else None
        if not holds(ratio, "min", CC_OVER_G3_MIN):
            found.append(Miss(f"{corner}.cc_over_g3", ratio, f">= {CC_OVER_G3_MIN:g}", True))
    return found


# Scale of each kind of shortfall, so that a candidate that misses can be ranked by how far it misses
SHORTFALL = {"s21_1g_db": 1.0, "f3db_ghz": 0.2, "s11_max_db": 1.0, "nf_max_db": 0.5, "idd_ma": 1.0,
             "cc_rb3_corner_hz": 1e6, "cc_over_g3": 1.0, "headroom": 0.02, "headroom_low": 0.02,
             "branch_ratio": 0.01}


def shortfall(found, to_limits=False):
    """How far a candidate misses, each miss over the scale of its kind, from its target or, with to_limits, only
    the hard misses from the specification's limit. A miss with no figure is infinitely far."""
    total = 0.0
    for miss in found:
        if to_limits and not miss.hard:
            continue
        parts = miss.what.split(".")
        kind = parts[1] if len(parts) > 1 else parts[0]
        if kind not in SHORTFALL or not number(miss.value):
            return math.inf
        bound = float(((miss.limit if to_limits else "") or miss.bound).split()[-1])
        total += abs(miss.value - bound) / SHORTFALL[kind]
    return total


def merit(result):
    tt = result.figures.get("tt", {})
    try:
        value = figure_of_merit(tt["s21_1g_db"], tt["f3db_ghz"], tt["nf_max_db"], tt["pdc_mw"])
    except (KeyError, TypeError, ZeroDivisionError):
        return -math.inf
    return value if math.isfinite(value) else -math.inf


def ranking_key(result, limit_table=None):
    """Candidates that meet every target come first, by figure of merit. Then those that meet the specification
    and the rules but miss a margin or a headroom target, by how far they miss the targets, and last the rest: first
    by how many limits they miss outside the LISTED crossings (the corners and rules that gate the sign-off), then by
    how many at those crossings, and then by how far they miss the limits added to how far they miss the
    targets, so that a candidate nearer a limit that no candidate meets wins neither by missing another nor by a
    transistor out of saturation. Equal keys fall back on the sizes themselves, so the order never depends on the order of the
    input."""
    found = misses(result, limit_table)
    sizes = tuple(result.sizes.get(name, 0) for name in SIZES)
    if not found:
        return (0, 0, 0, -round(merit(result), 9), sizes)
    if any(miss.hard for miss in found):
        crossing = sum(miss.hard and miss.what.split(".")[0] in LISTED for miss in found)
        locked = sum(miss.hard for miss in found) - crossing
        return (2, locked, crossing, round(shortfall(found, to_limits=True) + shortfall(found), 9), sizes)
    return (1, 0, 0, round(shortfall(found), 9), sizes)


def rank(results):
    limit_table = limits()
    return sorted(results, key=lambda result: ranking_key(result, limit_table))


# SEARCH

def search_corners(path=None):
    """The corners of SEARCHED from the crossings' configuration and the files it includes. A corner that none of
    them names fails the search's start, as does a corner named twice."""
    try:
        table = corners(path) if path else corners()
    except evaluation.EvaluationError as error:
        raise SizingError(str(error)) from None
    missing = [name for name in SEARCHED if name not in table]
    if missing:
        raise SizingError(f"the search's corners {', '.join(missing)} are in no configuration")
    return [table[name] for name in SEARCHED]


def search(rounds=ROUNDS, seed=SEED, runs=RUNS, jobs=None, start=None, config=None):
    """The ranked candidates and the time taken. The first round draws wide around the relations' start point,
    or locally around start where it is given."""
    corner_set = search_corners(config)
    rng = np.random.default_rng(seed)
    centre = dict(start) if start else start_point()
    results = []
    began = time.monotonic()
    with pool(runs, jobs) as workers:
        for position, (count, spread) in enumerate(rounds):
            candidates = [draw(rng, centre, spread, wide=position == 0 and not start) for _ in range(count)]
            if position == 0:
                candidates[0] = dict(centre)
            tasks = [(len(results) + i, sizes, corner_set) for i, sizes in enumerate(candidates)]
            results += list(workers.map(_evaluate, tasks))
            centre = rank(results)[0].sizes
    return rank(results), time.monotonic() - began


# DESIGN POINT FILE

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else "nan"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    raise SizingError(f"cannot write {value!r} to TOML")


FIGURES = ("s21_1g_db", "f3db_ghz", "s11_max_db", "nf_max_db", "idd_ma", "idd_low_ma", "g3_ff")


def design_text(best, count, seed=SEED):
    chosen = placements(best.sizes)
    found = misses(best)
    lines = [f"# Generated by `{COMMAND}` (make sizing) from locwell/lna/sizing.py. Do not edit; rerun the command,",
             "# which rewrites this file unchanged.", "",
             "[search]", f"seed = {seed}", f"candidates = {count}", f"chosen = {best.index}",
             f"figure_of_merit = {toml_value(round(merit(best), 4))}", "misses = ["]
    for miss in found:
        limit = f", the limit {miss.limit} too" if miss.limit else ""
        value = f"{miss.value:.4g}" if number(miss.value) else str(miss.value)
        lines.append(f"    {toml_value(f'{miss.what} = {value}, target {miss.bound}{limit}')},")
    lines += ["]", ""]
    for role, placement in chosen.items():
        lines.append(f"[device.{role}]")
        lines.append(f"primitive = {toml_value(primitive_name(placement.cell))}")
        for key, value in fields(placement.cell).items():
            lines.append(f"{key} = {toml_value(value)}")
        lines.append(f"count = {placement.count}")
        lines.append("")
    for corner, figures in best.figures.items():
        lines.append(f"[figures.{corner}]")
        for key in FIGURES:
            lines.append(f"{key} = {toml_value(round(figures[key], 3))}")
        lines.append("")
    lines.append("[relations.tt]")
    for key, value in relations(best.figures["tt"], chosen).items():
        lines.append(f"{key} = {toml_value(round(value, 4))}")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizes the LNA by a bounded search and writes its design point.")
    parser.add_argument("--out", default=str(DESIGN))
    parser.add_argument("--runs", default=str(RUNS), help="folder for the workers' run folders")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        start = evaluation.parasitics().design
        placements(start)
    except (evaluation.EvaluationError, SizingError) as error:
        parser.exit(1, f"sizing: the design point of the parasitics: {error}\n")
    try:
        ranked, seconds = search(CLOSURE_ROUNDS, runs=Path(args.runs), jobs=args.jobs, start=start)
    except SizingError as error:
        parser.exit(1, f"sizing: {error}\n")
    best = ranked[0]
    if best.error:
        parser.exit(1, f"sizing: no candidate ran: {best.error}\n")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(design_text(best, len(ranked)))
    rate = len(ranked) / seconds if seconds else 0
    print(f"sizing: {len(ranked)} candidates in {seconds:.1f} s ({rate:.1f} a second), candidate {best.index} "
          f"with {len(misses(best))} misses of its targets")
    for miss in misses(best):
        print(f"  miss {miss.what} = {miss.value} ({miss.bound}{', the limit too' if miss.hard else ''})")
    print(f"sizing: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
