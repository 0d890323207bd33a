import argparse
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from locwell.lna import benches, design, rf_post, sizing
from locwell.lna.figures import BAND, NOISE_BAND, FigureError, at, largest, noise_figure, upper_3db
from locwell.lna.sizing import SizingError
from locwell.magic import BUILD, ROOT
from locwell.primitives.cap_cmim_array import CapCmimArray
from locwell.primitives.current_mirror import CurrentMirror
from locwell.primitives.rf_transistor import RfTransistor
from locwell.primitives.rppd_array import RppdArray
from locwell.rst import list_table as table

RUNS = BUILD / "runs" / "report"
OUT = ROOT / "doc" / "lna_figures.rst"
COMMAND = "python -m locwell.lna.report"
ORDER = ("tt", "ss_hot", "ff_cold", "ff_hot")
# Slow, cold silicon with slow passives, a crossing the corner table leaves out, where headroom is also least
SS_COLD = sizing.Corner("ss_cold", "ss", -40, sizing.LOW_VDD, "wcs", "wcs")
SWEEP = {"points": 20, "start": "10meg", "stop": "10g", "noise_start": "0.2g", "noise_stop": "2g"}


# SWEEP FIGURES

def sweep_figures(raw):
    """Figures of a full sweep: S21 at 1 GHz, the -3 dB frequency, the largest S11 in the band and the largest NF
    from 0.2 to 2 GHz. A missing analysis or a value that is not finite raises."""
    plots = {}
    for plot in raw.plots:
        plots.setdefault(plot.get_plot_name(), []).append(plot)
    if len(plots.get("AC Analysis", [])) != 1 or len(plots.get("Noise Spectral Density Curves", [])) != 1:
        raise SizingError("the sweep needs one AC and one noise analysis")
    ac = plots["AC Analysis"][0]
    noise = plots["Noise Spectral Density Curves"][0]
    frequencies = np.real(ac.get_trace("frequency").get_wave())
    port1 = np.asarray(ac.get_trace("v(port1)").get_wave())
    port2 = np.asarray(ac.get_trace("v(port2)").get_wave())
    noise_frequencies = np.real(noise.get_trace("frequency").get_wave())
    inoise = np.abs(noise.get_trace("inoise_spectrum").get_wave())
    for values in (frequencies, port1, port2, noise_frequencies, inoise):
        if not np.all(np.isfinite(values)):
            raise SizingError("the sweep holds a value that is not finite")
    s21 = 20 * np.log10(np.abs(port2))
    s11 = 20 * np.log10(np.abs(port1 - 1))
    try:
        return {
            "s21_1g_db": at(frequencies, s21, 1e9),
            "f3db_ghz": upper_3db(frequencies, s21, BAND) / 1e9,
            "s11_max_db": largest(frequencies, s11, BAND),
            "nf_max_db": largest(noise_frequencies, [noise_figure(value) for value in inoise], NOISE_BAND),
        }
    except FigureError as error:
        raise SizingError(str(error)) from None


def sweep(chosen, corner, folder):
    run = sizing.prepare(folder, chosen, sizing.deck("sweep", corner, chosen, sweep=SWEEP))
    return sweep_figures(sizing.simulate(run))


def bench(chosen, corner, folder):
    """The rf bench's figures at one corner, on the schematic without allowances, as signoff runs it while the
    layout is empty."""
    benches.run("rf", design.render(chosen), folder, temp=corner.temp, vdd=corner.vdd,
                models="\n".join(corner.models()))
    try:
        return rf_post.figures(folder)
    except FigureError as error:
        raise SizingError(f"rf bench at {corner.name}: {error}") from None


def bench_limits(path=sizing.LIMITS):
    """The limit of each figure of the rf bench, in words, from the locked limits file."""
    words = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        bench_name, _, figure = row["figure"].partition(".")
        if bench_name != "rf":
            continue
        bounds = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
        text = " and ".join(bound for bound in bounds if bound) + (f" {row['unit']}" if "unit" in row else "")
        words[figure] = text + (", stretch" if row.get("stretch") else "")
    return words


# TABLES

def describe(cell, count):
    if isinstance(cell, RfTransistor):
        text = f"{cell.fingers} x {cell.width / 1000:g} um, L {cell.length / 1000:g} um"
    elif isinstance(cell, CurrentMirror):
        text = (f"{cell.ref_fingers} + {int(cell.out_fingers)} fingers of {cell.width / 1000:g} um, "
                f"L {cell.length / 1000:g} um")
    elif isinstance(cell, RppdArray):
        text = f"{cell.nominal_ohms():.0f} ohm"
    elif isinstance(cell, CapCmimArray):
        text = f"{cell.nominal_ff() / 1000:.3g} pF"
    else:
        raise SizingError(f"no description for {cell!r}")
    return text + (f", {count} cells" if count > 1 else "")


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for word in result.stdout.split():
        if word.startswith("ngspice-"):
            return word
    raise SizingError("ngspice printed no version")


def write(chosen, search, sweeps, low, rf):
    allowances = ", ".join(f"{value * 1e15:.0f} fF on {node}" for node, value in sizing.ALLOWANCES.items())
    lines = [f"Generated by ``{COMMAND}`` from ``design/lna.toml``, which it does not change. "
             f"Every figure below comes from that run ({ngspice_version()}, the schematic with the layout allowances "
             f"of the sizing search: {allowances}), except the sign-off benches, which run without them.", ""]

    lines += ["Design point", "~~~~~~~~~~~~", ""]
    rows = [[f"``{role}``", f"``{placement.cell.name}``", describe(placement.cell, placement.count)]
            for role, placement in chosen.items()]
    lines.append(table(["role", "cell", "size"], rows))

    lines += ["Figures per corner", "~~~~~~~~~~~~~~~~~~", "",
              "The sizing search's own evaluation at 0.2, 1 and 2 GHz (its bandwidth is the one-pole estimate from "
              "the fall at 2 GHz) beside a full sweep from 10 MHz to 10 GHz at 20 points a decade.", ""]
    header = ["figure"] + list(ORDER)
    rows = []
    for key, label in (("s21_1g_db", "S21 at 1 GHz (dB)"), ("f3db_ghz", "-3 dB frequency (GHz)"),
                       ("s11_max_db", "largest S11 (dB)"), ("nf_max_db", "largest NF (dB)")):
        rows.append([f"{label}, search"] + [f"{search[name][key]:.2f}" for name in ORDER])
        rows.append([f"{label}, sweep"] + [f"{sweeps[name][key]:.2f}" for name in ORDER])
    rows.append(["supply current at 1.2 V (mA)"] + [f"{search[name]['idd_ma']:.2f}" for name in ORDER])
    rows.append([f"supply current at {sizing.LOW_VDD} V (mA)"] + [f"{low[name]['idd_ma']:.2f}" for name in ORDER])
    rows.append(["OUT at 1.2 V (V)"] + [f"{search[name]['v_out']:.3f}" for name in ORDER])
    rows.append([f"OUT at {sizing.LOW_VDD} V (V)"] + [f"{low[name]['v_out']:.3f}" for name in ORDER])
    rows.append(["start-up branch over core current"] +
                [f"{search[name]['v_sr'] / search[name]['v_nr']:.4f}" for name in ORDER])
    lines.append(table(header, rows))

    lines += ["Sign-off benches", "~~~~~~~~~~~~~~~~", "",
              "The rf bench (``benches/rf.sp`` and its post script ``locwell.lna.rf_post``) at each corner, run by "
              "``locwell.lna.benches`` on the schematic without the layout allowances, as ``signoff run`` runs it "
              "while the layout is empty.", ""]
    limits = bench_limits()
    rows = [[f"``{name}``", limits.get(name, "none")] + [f"{rf[corner][name]:.3f}" for corner in ORDER]
            for name in rf_post.PRINTED]
    lines.append(table(["figure", "limit"] + list(ORDER), rows))

    lines += ["Relations at tt", "~~~~~~~~~~~~~~~", "",
              "The relations of the sizing code, from the simulated transconductances and output conductances at "
              "the typical operating point and the share of the X swing on P1's gate, beside the simulated values "
              "at 0.2 GHz.", ""]
    tt = search["tt"]
    predicted = sizing.relations(tt, chosen)
    zin = complex(*tt["zin_ohm"][0.2])
    first_stage = complex(*tt["x_gain"][0.2])
    gain = complex(*tt["out_gain"][0.2])
    rows = [["input impedance (ohm)", f"{predicted['zin_ohm']:.1f}", f"{abs(zin):.1f}"],
            ["first-stage gain X/IN", f"{predicted['first_stage_gain']:.2f}", f"{first_stage.real:+.2f} "
             f"{first_stage.imag:+.2f}j"],
            ["gain OUT/IN", f"{predicted['gain']:.2f}", f"{abs(gain):.2f}"],
            ["path ratio r", f"{predicted['path_ratio']:.3f}", ""],
            ["gm1, gm2, gm3 (mS)", f"{predicted['gm1_ms']:.1f}, {predicted['gm2_ms']:.1f}, {predicted['gm3_ms']:.1f}",
             ""],
            ["R1 and Rf (ohm)", f"{predicted['r1_ohm']:.0f} and {predicted['rf_ohm']:.0f}", ""],
            ["P1 gate feedback at X (mS)", f"{predicted['p1_feedback_ms']:.2f}", ""]]
    lines.append(table(["quantity", "relation", "simulated"], rows))

    lines += ["Operating point and headroom", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
              "Drain current and Vds minus Vdsat (PSP's ``vsat``) of every transistor, at 1.2 V and at "
              f"{sizing.LOW_VDD} V, and at {sizing.LOW_VDD} V also for ``ss_cold``, slow devices and passives at "
              "-40 C. The start-up devices are switches, so the targets do not hold them. A margin under its target "
              "is marked short.", ""]
    header = ["device", "target (mV)"] + [f"Id {name}" for name in ORDER] + [f"{name} (mV)" for name in ORDER] + \
             [f"{name} at {sizing.LOW_VDD} V (mV)" for name in ORDER + ("ss_cold",)]
    rows = []
    for device in search["tt"]["devices"]:
        target = sizing.HEADROOM.get(device)
        count = chosen[device.split("_ref")[0].split("_out")[0]].count
        label = f"``{device}``" + (f", each of {count} cells" if count > 1 else "")
        row = [label, f"{target * 1000:.0f}" if target else "none"]
        row += [current(search[name]["devices"][device]["ids"]) for name in ORDER]
        row += [mark(search[name]["devices"][device]["vsat"], target) for name in ORDER]
        row += [mark(low[name]["devices"][device]["vsat"], target) for name in ORDER + ("ss_cold",)]
        rows.append(row)
    lines.append(table(header, rows))
    return "\n".join(lines)


def current(amps):
    amps = abs(amps)
    return f"{amps * 1e3:.2f} mA" if amps >= 1e-3 else f"{amps * 1e6:.1f} uA"


def mark(volts, target):
    text = f"{volts * 1000:.0f}"
    return text + " (short)" if target and not volts >= target else text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulates the LNA design point at every corner and writes its "
                                                 "figures, operating point and headroom as reStructuredText.")
    parser.add_argument("--design", default=str(design.DESIGN))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)
    chosen = design.load(args.design)
    sizes = sizing.sizes_of(chosen)
    table_of_corners = sizing.corners()
    runs = Path(args.runs)
    corners = [table_of_corners[name] for name in ORDER]
    result = sizing.evaluate("report", sizes, corners, folder=runs / "search")
    if result.error:
        parser.exit(1, f"report: {result.error}\n")
    lows = [replace(corner, name=f"{corner.name}_low", vdd=sizing.LOW_VDD) for corner in corners]
    lows.append(replace(SS_COLD, name="ss_cold_low"))
    low_result = sizing.evaluate("report", sizes, lows, folder=runs / "low")
    if low_result.error:
        parser.exit(1, f"report: {low_result.error}\n")
    low = {name: low_result.figures[f"{name}_low"] for name in ORDER + ("ss_cold",)}
    sweeps = {corner.name: sweep(chosen, corner, runs / "sweep" / corner.name) for corner in corners}
    rf = {corner.name: bench(chosen, corner, runs / "rf" / corner.name) for corner in corners}
    out = Path(args.out)
    out.write_text(write(chosen, result.figures, sweeps, low, rf))
    print(f"report: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
