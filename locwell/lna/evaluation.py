import math
import os
import shutil
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from multiprocessing import Value
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from locwell import spice, tech
from locwell.build import environment
from locwell.lna.design import render
from locwell.lna.figures import BAND, NOISE_BAND, RS, FigureError, at, largest, noise_figure, upper_3db
from locwell.magic import ROOT
from locwell.primitives.current_mirror import CurrentMirror
from locwell.primitives.rf_transistor import RfTransistor

LIMITS = ROOT / "signoff" / "lna.limits.toml"
CROSSINGS = ROOT / "signoff" / "lna_crossings.toml"
PARASITICS = ROOT / "design" / "parasitics.toml"
LOCKED_CORNERS = ("tt", "ss_hot", "ff_hot", "ff_cold")
FREQUENCIES = (0.2e9, 1e9, 2e9)
NODES = ("IN", "X", "G3", "OUT")
PORTS = {"IN": ("in", "in_pin"), "OUT": ("out", "out_pin"), "VDD": ("vdd", "vdd_pin"), "VSS": ("vss", "0")}
LOW_VDD = 1.08        # the low end of the operating range, where headroom is least
SWEEP = {"points": 20, "start": "10meg", "stop": "10g", "noise_start": "0.2g", "noise_stop": "2g"}


class EvaluationError(RuntimeError):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"

    def models(self, kit=tech.KIT):
        sections = {"cornerMOSlv.lib": f"mos_{self.process}", "cornerRES.lib": f"res_{self.res}",
                    "cornerCAP.lib": f"cap_{self.cap}"}
        return spice.model_lines(sections, kit).splitlines()


def read_toml(path, what):
    """The tables of a TOML file. A missing file or one that does not read fails, naming what it should hold."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise EvaluationError(f"no {what} at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise EvaluationError(f"{path}: {error}") from None


def corner_entries(path, seen=()):
    """The [[corner]] entries of a configuration and of every file that it includes, in order. A file that does
    not open or read, or an include that comes round to itself, fails."""
    path = Path(path)
    if path.resolve() in seen:
        raise EvaluationError(f"{path} includes itself")
    data = read_toml(path, "configuration")
    included = data.get("include", [])
    entries = []
    for name in [included] if isinstance(included, str) else included:
        entries += corner_entries(ROOT / name, seen + (path.resolve(),))
    return entries + [(path, entry) for entry in data.get("corner", [])]


def corners(path=CROSSINGS, required=LOCKED_CORNERS):
    """{name: Corner} of a configuration with its includes: by default the locked corners and the crossings of
    make crossings. A corner named twice, one without its process, temperature or supply, or a missing corner
    of required fails."""
    found = {}
    for source, entry in corner_entries(path):
        name = entry.get("name")
        if name in found:
            raise EvaluationError(f"{source} names the corner {name} a second time")
        try:
            found[name] = Corner(name, entry["process"], entry["temp"], entry["vdd"], entry.get("res", "typ"),
                                 entry.get("cap", "typ"))
        except KeyError as error:
            raise EvaluationError(f"{source}: corner {name} has no {error}") from None
    for name in required:
        if name not in found:
            raise EvaluationError(f"{path} has no corner {name}")
    return found


# PARASITICS
# The layout as the evaluation sees it: capacitance from each node to ground, coupling between nodes and the
# series resistance of each port, all lumped. The first sizing took allowances for the capacitance alone. Once a
# layout exists, design/parasitics.toml holds the lumped figures of its extraction, and the transistors take the
# form that the extraction gives them.

@dataclass(frozen=True)
class Parasitics:
    capacitance: dict         # node: farads to ground
    coupling: dict            # (node, node): farads
    series: dict              # port: ohms
    extracted: bool = False   # each transistor finger by finger, with the kit's post-layout switch
    source: str = ""
    design: dict = None       # the searched sizes of the design point that was extracted

    def node_farads(self, node):
        """Everything on a node, to ground and to the other nodes."""
        return self.capacitance.get(node, 0.0) + sum(farads for pair, farads in self.coupling.items()
                                                     if node in pair)

    def lines(self):
        """The deck's elements for the parasitics, on the nodes that PORTS and the LNA's extra ports name."""
        lines = [f"Cp{node.lower()} {node.lower()} 0 {farads:g}" for node, farads in self.capacitance.items()]
        lines += [f"Cc{a.lower()}{b.lower()} {a.lower()} {b.lower()} {farads:g}"
                  for (a, b), farads in self.coupling.items()]
        lines += [f"Rs{port.lower()} {PORTS[port][1]} {PORTS[port][0]} {ohms:g}" for port, ohms in self.series.items()]
        return lines

    def pin(self, port):
        """The node where the test fixture meets a port: behind the port's series resistance where it has one."""
        inner, outer = PORTS[port]
        if port in self.series:
            return outer
        return "0" if port == "VSS" else inner


ALLOWANCES = Parasitics({"IN": 120e-15, "X": 60e-15, "G3": 60e-15, "OUT": 60e-15}, {}, {}, False,
                        "the layout allowances")


def parasitics(path=PARASITICS):
    """The lumped parasitics of the last extraction, from the file that locwell.lna.parasitics writes. A missing
    file, a missing table, an unknown node or port, or a value that is not a finite number at least zero fails."""
    path = Path(path)
    data = read_toml(path, "parasitics")
    tables = {}
    for table, scale in (("capacitance", 1e-15), ("coupling", 1e-15), ("series", 1.0)):
        entries = data.get(table)
        if not isinstance(entries, dict):
            raise EvaluationError(f"{path} has no [{table}] table")
        tables[table] = {}
        for key, value in entries.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise EvaluationError(f"{path}: {table} {key} = {value!r} is not a number of at least zero")
            names = key.split() if table == "coupling" else [key]
            known = NODES if table != "series" else tuple(PORTS)
            if len(names) != (2 if table == "coupling" else 1) or any(name not in known for name in names):
                raise EvaluationError(f"{path}: {table} has an entry {key!r} that names no {'pair of nodes' if table == 'coupling' else 'node or port'}")
            tables[table][tuple(names) if table == "coupling" else key] = value * scale
    missing = [node for node in NODES if node not in tables["capacitance"]]
    if missing:
        raise EvaluationError(f"{path}: capacitance has no {', '.join(missing)}")
    sizes = data.get("design")
    if not isinstance(sizes, dict) or not sizes or \
            any(isinstance(value, bool) or not isinstance(value, int) for value in sizes.values()):
        raise EvaluationError(f"{path} has no [design] table of whole sizes")
    return Parasitics(tables["capacitance"], tables["coupling"], tables["series"], True, str(path), dict(sizes))


# RUNS

DEVICE_VALUES = ("vds", "vdss", "vsat", "ids", "gm", "gds", "gmb")


def device_vectors(placements):
    """The device of each transistor role, for its saved operating-point vectors. A repeated cell sits on the same
    nets each time, so its first instance stands for all of them."""
    vectors = {}
    for role, placement in placements.items():
        cell = placement.cell
        instance = f"x{role}" + ("_1" if placement.count > 1 else "")
        if isinstance(cell, RfTransistor):
            inner = {"": "xm1"}
        elif isinstance(cell, CurrentMirror):
            inner = {"_ref": "xm1", "_out": "xm2"}
        else:
            continue
        for suffix, sub in inner.items():
            vectors[role + suffix] = f"@n.xdut.{instance}.{sub}.nsg13_lv_{cell.polarity}mos"
    return vectors


def deck(label, corner, placements, sweep=None, paths=None, model=None):
    """The deck of a design at one corner: the three frequencies and an operating point at LOW_VDD, or with sweep
    (points a decade, start, stop, noise_start, noise_stop) a full sweep instead. With paths (frequency, source,
    test), one AC point at that frequency with the source and a test current into X at those amplitudes. model
    gives the parasitics, by default those of design/parasitics.toml."""
    model = model or parasitics()
    saves = [f"{device}[{name}]" for device in device_vectors(placements).values() for name in DEVICE_VALUES]
    frequency, source, test = paths or (None, 2, 0)
    return environment().get_template("lna_evaluation.sp.j2").render(
        label=label, corner=corner, models=corner.models(), frequencies=[f"{f:g}" for f in FREQUENCIES],
        low_vdd=LOW_VDD, sweep=sweep, paths=f"{frequency:g}" if paths else None, source_ac=source, test_ac=test,
        pins={port: model.pin(port) for port in PORTS}, dut_vss="vss" if "VSS" in model.series else "0",
        parasitics=model.lines(), model_source=model.source or "the lumped parasitics", saves=saves)


def simulate(folder, timeout=120):
    """Runs deck.sp in folder through spicelib and returns its raw file. A missing or failed run raises."""
    NGspiceSimulator.set_compatibility_mode("")
    os.environ["PDK"] = tech.KIT      # the kit's .spiceinit finds its OSDI models through PDK
    os.environ["OMP_NUM_THREADS"] = "1"
    if not NGspiceSimulator.is_available():
        raise EvaluationError("ngspice is not on PATH")
    netlist = folder / "deck.sp"
    raw = folder / "deck.raw"
    raw.unlink(missing_ok=True)
    code = NGspiceSimulator.run(netlist, cwd=folder, timeout=timeout, exe_log=True)
    if code != 0:
        raise EvaluationError(f"ngspice exited {code} in {folder}")
    if not raw.is_file():
        raise EvaluationError(f"ngspice wrote no raw file in {folder}")
    try:
        return RawRead(str(raw), verbose=False)
    except Exception as error:
        raise EvaluationError(f"unreadable raw file in {folder}: {error}") from None


def finite(value, what):
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise EvaluationError(f"{what} is not finite")
    return value


def point(plot, name):
    """The one value of name in a plot of one point. ngspice files a device quantity that it takes for a voltage or
    a current under v(...) or i(...)."""
    names = set(plot.get_trace_names())
    stored = [form for form in (name, f"v({name})", f"i({name})") if form in names]
    if len(stored) != 1:
        raise EvaluationError(f"no {name} in {plot.get_plot_name()}")
    wave = plot.get_trace(stored[0]).get_wave()
    if len(wave) != 1:
        raise EvaluationError(f"{name} has {len(wave)} points in {plot.get_plot_name()}, not one")
    return finite(wave[0], name).real


def port_figures(port1, port2):
    """S21 and S11 in dB from the port voltages, with the source at 2 V behind Rs: S21 = V(port2) and
    S11 = V(port1) - 1."""
    return 20 * math.log10(abs(port2)), 20 * math.log10(abs(port1 - 1))


def read(raw, placements, corner, ground="0"):
    """The figures of one corner from the raw file of its deck. ground is the LNA's own VSS node, which the node
    voltages are taken against. A missing plot or vector, a repeated frequency or a value that is not finite
    raises."""
    op = [plot for plot in raw.plots if plot.get_plot_name() == "Operating Point"]
    if len(op) != 1:
        raise EvaluationError(f"{len(op)} operating points in the raw file")
    op = op[0]
    low = [plot for plot in raw.plots if plot.get_plot_name() == "DC transfer characteristic"]
    if len(low) != 1:
        raise EvaluationError(f"{len(low)} operating points at {LOW_VDD} V in the raw file")
    figures = {"idd_ma": -point(op, "i(vdd)") * 1e3,
               "idd_low_ma": -point(low[0], "i(vdd)") * 1e3,
               "headroom_low": {name: point(low[0], f"{device}[vsat]")
                                for name, device in device_vectors(placements).items()}}
    reference = 0.0 if ground == "0" else point(op, f"v({ground})")
    for node in ("in", "x", "g3", "out", "xdut.pg", "xdut.pc", "xdut.ng", "xdut.nr", "xdut.sr"):
        figures[f"v_{node.replace('xdut.', '')}"] = point(op, f"v({node})") - reference
    figures["devices"] = {name: {key: point(op, f"{device}[{key}]") for key in DEVICE_VALUES}
                          for name, device in device_vectors(placements).items()}
    cc = placements["cc"].cell.nominal_ff() * 1e-15
    s21, s11, nf, zin, x_gain, out_gain, g3_cap, p1_gate, p2_gate = {}, {}, {}, {}, {}, {}, {}, {}, {}
    for plot in raw.plots:
        name = plot.get_plot_name()
        if name not in ("AC Analysis", "Noise Spectral Density Curves"):
            continue
        try:
            frequency = finite(plot.get_trace("frequency").get_wave()[0], "frequency").real
        except (IndexError, KeyError) as error:
            raise EvaluationError(f"{name} without a frequency") from error
        key = min(FREQUENCIES, key=lambda f: abs(f - frequency))
        if abs(key - frequency) > 1e-6 * key:
            raise EvaluationError(f"{name} at {frequency:g} Hz, which the deck does not ask for")
        ghz = key / 1e9
        try:
            if name == "AC Analysis":
                if ghz in s21:
                    raise EvaluationError(f"two AC analyses at {key:g} Hz")
                wave = {node: finite(plot.get_trace(f"v({node})").get_wave()[0], f"v({node}) at {key:g} Hz")
                        for node in ("port1", "port2", "in", "x", "g3", "out", "xdut.pg1", "xdut.pg2")}
                s21[ghz], s11[ghz] = port_figures(wave["port1"], wave["port2"])
                zin[ghz] = wave["in"] / ((2 - wave["port1"]) / RS)
                x_gain[ghz] = wave["x"] / wave["in"]
                out_gain[ghz] = wave["out"] / wave["in"]
                p1_gate[ghz] = wave["xdut.pg1"] / wave["x"]
                p2_gate[ghz] = wave["xdut.pg2"] / wave["out"]
                omega = 2 * math.pi * key
                g3_cap[ghz] = ((1j * omega * cc * (wave["x"] - wave["g3"])) / wave["g3"]).imag / omega
            else:
                if ghz in nf:
                    raise EvaluationError(f"two noise analyses at {key:g} Hz")
                noise = abs(finite(plot.get_trace("inoise_spectrum").get_wave()[0], f"inoise at {key:g} Hz"))
                nf[ghz] = noise_figure(noise)
        except (KeyError, IndexError) as error:
            raise EvaluationError(f"{name} at {key:g} Hz lacks a vector: {error}") from error
    wanted = {f / 1e9 for f in FREQUENCIES}
    for what, found in (("AC", s21), ("noise", nf)):
        if set(found) != wanted:
            raise EvaluationError(f"{what} analyses at {sorted(found)} GHz, not {sorted(wanted)}")
    figures.update(
        s21_db=s21, s11_db=s11, nf_db=nf,
        s21_1g_db=s21[1.0], s11_max_db=max(s11.values()), nf_max_db=max(nf.values()),
        f3db_ghz=bandwidth(s21),
        zin_ohm={f: [value.real, value.imag] for f, value in zin.items()},
        x_gain={f: [value.real, value.imag] for f, value in x_gain.items()},
        out_gain={f: [value.real, value.imag] for f, value in out_gain.items()},
        p1_gate={f: [value.real, value.imag] for f, value in p1_gate.items()},
        p2_gate={f: [value.real, value.imag] for f, value in p2_gate.items()},
        g3_ff=g3_cap[1.0] * 1e15,
        pdc_mw=figures["idd_ma"] * corner.vdd,
        temp=corner.temp,
    )
    return figures


def bandwidth(s21_db, ceiling=10.0):
    """-3 dB frequency in GHz from S21 at 0.2, 1 and 2 GHz, taking the fall at 2 GHz below the larger of the two
    lower points as one pole. A fall of 3 dB or more gives 2 GHz or less."""
    fall = max(s21_db[0.2], s21_db[1.0]) - s21_db[2.0]
    if fall <= 0:
        return ceiling
    return min(ceiling, 2.0 / math.sqrt(10 ** (fall / 10) - 1))


def prepare(folder, chosen, text, model=None, edit=None):
    """Empties folder and writes into it the kit's .spiceinit, the LNA with X and G3 brought out, and the deck.
    edit, where given, takes the LNA's netlist text and returns the text to simulate, as a study's variant."""
    model = model or parasitics()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spice.write_spiceinit(folder)
    lna = render(chosen, ["X", "G3"], source="an evaluated design", extracted=model.extracted)
    (folder / "lna.spice").write_text(edit(lna) if edit else lna)
    (folder / "deck.sp").write_text(text)
    return folder


def figures_at(chosen, corner_set, folder, label="design", model=None, edit=None):
    """The figures of the evaluation at 0.2, 1 and 2 GHz at each corner of corner_set, each corner in a folder of
    its own under folder. Any failure raises."""
    model = model or parasitics()
    found = {}
    for corner in corner_set:
        run = prepare(Path(folder) / corner.name, chosen, deck(label, corner, chosen, model=model), model, edit)
        found[corner.name] = read(simulate(run), chosen, corner, "vss" if "VSS" in model.series else "0")
    return found


# FULL SWEEP

def sweep_figures(raw):
    """Figures of a full sweep: S21 at 1 GHz, the -3 dB frequency, the largest S11 in the band, the largest NF
    from 0.2 to 2 GHz and the NF at those two frequencies. A missing analysis or a value that is not finite
    raises."""
    plots = {}
    for plot in raw.plots:
        plots.setdefault(plot.get_plot_name(), []).append(plot)
    if len(plots.get("AC Analysis", [])) != 1 or len(plots.get("Noise Spectral Density Curves", [])) != 1:
        raise EvaluationError("the sweep needs one AC and one noise analysis")
    ac = plots["AC Analysis"][0]
    noise = plots["Noise Spectral Density Curves"][0]
    frequencies = np.real(ac.get_trace("frequency").get_wave())
    port1 = np.asarray(ac.get_trace("v(port1)").get_wave())
    port2 = np.asarray(ac.get_trace("v(port2)").get_wave())
    noise_frequencies = np.real(noise.get_trace("frequency").get_wave())
    inoise = np.abs(noise.get_trace("inoise_spectrum").get_wave())
    for values in (frequencies, port1, port2, noise_frequencies, inoise):
        if not np.all(np.isfinite(values)):
            raise EvaluationError("the sweep holds a value that is not finite")
    s21 = 20 * np.log10(np.abs(port2))
    s11 = 20 * np.log10(np.abs(port1 - 1))
    nf = [noise_figure(value) for value in inoise]
    try:
        return {
            "s21_1g_db": at(frequencies, s21, 1e9),
            "f3db_ghz": upper_3db(frequencies, s21, BAND) / 1e9,
            "s11_max_db": largest(frequencies, s11, BAND),
            "nf_max_db": largest(noise_frequencies, nf, NOISE_BAND),
            "nf_db": {edge / 1e9: at(noise_frequencies, nf, edge) for edge in NOISE_BAND},
        }
    except FigureError as error:
        raise EvaluationError(str(error)) from None


def sweep(chosen, corner, folder, label="sweep", model=None, edit=None):
    """The full sweep of SWEEP at one corner, with the supply current and power of its operating point."""
    model = model or parasitics()
    raw = simulate(prepare(folder, chosen, deck(label, corner, chosen, sweep=SWEEP, model=model), model, edit))
    found = sweep_figures(raw)
    op = [plot for plot in raw.plots if plot.get_plot_name() == "Operating Point"]
    if len(op) != 1:
        raise EvaluationError(f"{len(op)} operating points in the sweep")
    found["idd_ma"] = -point(op[0], "i(vdd)") * 1e3
    found["pdc_mw"] = found["idd_ma"] * corner.vdd
    return found


# PATH GAINS
# The drain noise of M1 reaches OUT along two paths: from X through the follower M3, and from IN, where it also
# appears, through M2. The two cancel when they are equal and opposite.

def split_paths(test_run, source_run):
    """OUT through each path, for the test current into X: with OUT = A_X V(X) + A_IN V(IN) in both runs, the two
    runs give A_X and A_IN, and the paths carry A_X V(X) and A_IN V(IN) of the test run. Each run is a dict of the
    complex voltages x, in and out. Runs that do not tell the two paths apart raise."""
    matrix = np.array([[test_run["x"], test_run["in"]], [source_run["x"], source_run["in"]]], dtype=complex)
    scale = np.abs(matrix).max()
    if not np.all(np.isfinite(matrix)) or scale == 0 or abs(np.linalg.det(matrix)) < 1e-9 * scale ** 2:
        raise EvaluationError("the two runs do not tell the paths apart")
    a_x, a_in = np.linalg.solve(matrix, np.array([test_run["out"], source_run["out"]], dtype=complex))
    via_x = complex(a_x * test_run["x"])
    via_in = complex(a_in * test_run["in"])
    if via_x == 0:
        raise EvaluationError("nothing reaches OUT through X")
    return {"via_x": via_x, "via_in": via_in, "ratio": -via_in / via_x}


def path_gains(chosen, corner, folder, frequency=FREQUENCIES[0], label="design", model=None):
    """The two paths of the drain noise of M1 to OUT at one frequency, from a run with a test current into X and a
    run with the source. ratio is the IN path over the X path, with its sign turned so that a positive real ratio
    means the two paths oppose; its magnitude is the path-gain ratio r."""
    model = model or parasitics()
    runs = {}
    for name, amplitudes in (("test", (0, 1)), ("source", (2, 0))):
        run = prepare(Path(folder) / name, chosen, deck(label, corner, chosen, paths=(frequency, *amplitudes),
                                                        model=model), model)
        plots = [plot for plot in simulate(run).plots if plot.get_plot_name() == "AC Analysis"]
        if len(plots) != 1:
            raise EvaluationError(f"{len(plots)} AC analyses in the {name} run of the path gains")
        try:
            found = finite(plots[0].get_trace("frequency").get_wave()[0], "frequency").real
            runs[name] = {node: finite(plots[0].get_trace(f"v({node})").get_wave()[0], f"v({node})")
                          for node in ("x", "in", "out")}
        except (KeyError, IndexError) as error:
            raise EvaluationError(f"the {name} run of the path gains lacks a vector: {error}") from None
        if abs(found - frequency) > 1e-6 * frequency:
            raise EvaluationError(f"the {name} run of the path gains is at {found:g} Hz, not {frequency:g} Hz")
    return split_paths(runs["test"], runs["source"])


# WORKERS
# Each worker of a pool runs its decks in a folder of its own.

_worker_folder = None


def _start_worker(counter, runs):
    global _worker_folder
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    _worker_folder = Path(runs) / f"worker{number}"


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def pool(runs, jobs=None):
    """A process pool whose workers each take a folder of their own under runs."""
    return ProcessPoolExecutor(max_workers=jobs or workers(), initializer=_start_worker,
                               initargs=(Value("i", 0), str(runs)))


def worker_folder(default):
    """The calling worker's folder, or default outside a pool."""
    return Path(_worker_folder or default)
