import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

from locwell.rst import list_table
from locwell.spice import PRINTED

COMMAND = "make mc-full"
S21_MIN = 10.0    # dB, the yield row's sample limits
NF_MAX = 4.5      # dB
WORST = 5
NETLISTS = {"layout": "extracted layout", "schematic": "schematic"}    # as values.csv names them
SAMPLE = re.compile(r"_sample_(\d+)$")
SEED = re.compile(r"^\.option\s+seed=(\d+)\s*$", re.MULTILINE)


class ReportError(RuntimeError):
    pass


def printed(text, name):
    """The one value printed as name, which may be a NaN, or None where the run printed none."""
    words = [match.group(2) for match in map(PRINTED.match, text.splitlines()) if match and match.group(1) == name]
    if len(words) > 1:
        raise ReportError(f"{name} was printed {len(words)} times")
    if not words:
        return None
    try:
        return float(words[0])
    except ValueError:
        raise ReportError(f"{name} = {words[0]!r} is not a number") from None


def read_sample(folder):
    """Seed, S21, NF and flag of one sample run. A run that printed no flag is void, and a NaN figure stands as
    None; both count as failures. A missing seed, a figure printed twice or garbled, a flag missing beside its
    figures or one that disagrees with them fails the report."""
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise ReportError(f"{folder.name} has no run.sp or run.log")
    seeds = SEED.findall(deck.read_text())
    if len(seeds) != 1:
        raise ReportError(f"{folder.name}: run.sp sets {len(seeds)} seeds, not one")
    sample = {"number": int(SAMPLE.search(folder.name).group(1)), "seed": int(seeds[0])}
    text = log.read_text()
    try:
        s21, nf, flag = (printed(text, name) for name in ("s21_1g_db", "nf_max_db", "pass"))
    except ReportError as error:
        raise ReportError(f"{folder.name}: {error}") from None
    if flag is None:
        return dict(sample, s21=None, nf=None, passed=False, void=True)
    if s21 is None or nf is None or flag not in (0.0, 1.0):
        raise ReportError(f"{folder.name}: the flag {flag:g} stands without both figures, or is not 0 or 1")
    passed = s21 >= S21_MIN and nf <= NF_MAX
    if flag != float(passed):
        raise ReportError(f"{folder.name}: the deck's flag {flag:g} disagrees with S21 {s21:.3f} dB and NF "
                          f"{nf:.3f} dB")
    return dict(sample, s21=s21 if math.isfinite(s21) else None, nf=nf if math.isfinite(nf) else None,
                passed=passed, void=False)


def read_samples(folder, count):
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"no folder {folder}")
    runs = sorted((path for path in folder.glob("*_sample_*") if SAMPLE.search(path.name)),
                  key=lambda path: int(SAMPLE.search(path.name).group(1)))
    numbers = [int(SAMPLE.search(path.name).group(1)) for path in runs]
    if numbers != list(range(1, count + 1)):
        raise ReportError(f"{folder} holds samples {numbers[:3]}... ({len(numbers)} in all), not 1 to {count}")
    samples = [read_sample(path) for path in runs]
    seeds = [sample["seed"] for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise ReportError(f"{folder}: two samples ran with the same seed")
    return samples


def netlist(spec_folder):
    """Which netlist signoff simulated, from the yield row of its values.csv."""
    path = Path(spec_folder) / "values.csv"
    if not path.is_file():
        raise ReportError(f"no {path}")
    rows = [row for row in csv.DictReader(path.open()) if row.get("row") == "yield_1v08"]
    if len(rows) != 1 or not rows[0].get("netlist"):
        raise ReportError(f"{path} has no single yield_1v08 row with its netlist")
    return rows[0]["netlist"]


def read_runs(folders, count):
    """The samples of each netlist, keyed as values.csv names it. Each folder must hold the netlist it is given
    as, and the two must have run the same seed sample for sample, so that their figures can be set side by side."""
    runs = {}
    for name, folder in folders.items():
        if not Path(folder).is_dir():
            raise ReportError(f"no {NETLISTS[name]} run in {folder}")
        found = netlist(folder)
        if found != name:
            raise ReportError(f"{folder} holds a run on the {found} netlist, not the {name}")
        try:
            runs[name] = read_samples(Path(folder) / "yield", count)
        except ReportError as error:
            raise ReportError(f"{NETLISTS[name]}: {error}") from None
    layout, schematic = runs["layout"], runs["schematic"]
    for number, (first, second) in enumerate(zip(layout, schematic), start=1):
        if first["seed"] != second["seed"]:
            raise ReportError(f"sample {number} ran seed {first['seed']} on the extracted layout and seed "
                              f"{second['seed']} on the schematic")
    return runs


def measured(sample):
    return sample["s21"] is not None and sample["nf"] is not None


def summary(samples, name):
    """One column of the summary table."""
    figures = [sample for sample in samples if measured(sample)]
    if len(figures) < 2:
        raise ReportError(f"fewer than two samples gave figures on the {NETLISTS[name]}")
    failed = [sample for sample in samples if not sample["passed"]]
    passed = len(samples) - len(failed)
    return [
        str(len(samples)),
        f"{min(s['seed'] for s in samples)} to {max(s['seed'] for s in samples)}",
        f"{passed} ({100 * passed / len(samples):.1f} %)",
        str(sum(sample["void"] for sample in samples)),
        f"{statistics.mean(s['s21'] for s in figures):.3f} and {statistics.stdev(s['s21'] for s in figures):.3f}",
        f"{statistics.mean(s['nf'] for s in figures):.3f} and {statistics.stdev(s['nf'] for s in figures):.3f}",
        ", ".join(str(s["seed"]) for s in failed) or "none",
    ]


def worst(samples):
    """The lowest-S21 and highest-NF tables of one netlist, ties going to the lower seed."""
    orders = {"Lowest S21": lambda s: (s["s21"], s["seed"]), "Highest NF": lambda s: (-s["nf"], s["seed"])}
    return {heading: [[str(s["seed"]), f"{s['s21']:.3f}", f"{s['nf']:.3f}", "yes" if s["passed"] else "no"]
                      for s in sorted(filter(measured, samples), key=order)[:WORST]]
            for heading, order in orders.items()}


def write(runs, count, commit):
    title = f"Yield at 1.08 V, {count} samples"
    labels = ["samples", "seeds", "passed", "void runs", "S21 at 1 GHz, mean and sigma (dB)",
              "largest NF, mean and sigma (dB)", "seeds of the failing samples"]
    columns = [summary(runs[name], name) for name in NETLISTS]
    table = [[label] + [column[row] for column in columns] for row, label in enumerate(labels)]
    lines = [
        title, "=" * len(title), "",
        f"Generated by ``{COMMAND}`` (``python -m locwell.lna.mc_full``) on the design of commit {commit}, from the "
        f"sample runs of ``signoff sim signoff/lna.toml yield --corner tt --samples {count} --at vdd=1.08`` on the "
        "extracted layout of the LNA and of the same command with ``--schematic`` on its schematic. Each sample draws "
        "the kit's mismatch models with its own seed, and both netlists ran the same seed sample for sample. The "
        "extraction splits each transistor into its fingers, each with its own draw, so one seed is not the same draw "
        "on the two netlists, and only their statistics are set side by side. A sample "
        f"passes when S21 at 1 GHz is at least {S21_MIN:g} dB and NF from 0.2 to 2 GHz at most {NF_MAX:g} dB. A void "
        "run counts as a failure.",
        "",
        list_table(["figure"] + list(NETLISTS.values()), table),
    ]
    header = ["seed", "S21 at 1 GHz (dB)", "largest NF (dB)", "pass"]
    for name, label in NETLISTS.items():
        for heading, rows in worst(runs[name]).items():
            heading = f"{heading} on the {label}"
            lines += [heading, "~" * len(heading), "", list_table(header, rows)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the report of the yield bench's mismatch samples on the "
                                                 "extracted layout and on the schematic.")
    parser.add_argument("--layout", required=True, help="the spec folder of the signoff sim run on the extraction")
    parser.add_argument("--schematic", required=True, help="the spec folder of the signoff sim --schematic run")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--commit", required=True, help="the commit of the design, which the report names")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        runs = read_runs({"layout": args.layout, "schematic": args.schematic}, args.samples)
        text = write(runs, args.samples, args.commit)
    except ReportError as error:
        print(f"mc_full: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"mc_full: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
