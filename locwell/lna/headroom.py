import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from locwell import tech
from locwell.lna import netlist
from locwell.lna.netlist import CELL, NetlistError

# A command bench of signoff/lna.toml. signoff runs it from the project's root once for each corner, as
# python3 -m locwell.lna.headroom SCHEMATIC, with the netlist in SIGNOFF_NETLIST and the corner's models in
# SIGNOFF_HEADER, so it keeps to the standard library.

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# The start-up circuit is a switch and its sense once the core runs, so saturation does not apply to it.
START_UP = ("su", "sense", "pullup")

# The rf bench's fixture at DC: the supply, and the 1 nF blocks to the 50 ohm ports.
FIXTURE = """Vsup vdd 0 {vdd}
Rs1 port1 0 50
Cb1 port1 in 1n
Cb2 out port2 1n
Rs2 port2 0 50
Xdut in out vdd 0 lna"""

PRINTED = re.compile(r"^\s*(d\d+_vdss?)\s*=\s*(\S+)\s*$")


class HeadroomError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    path: str          # instance names from the top cell down, with dots
    model: str
    drain: str
    gate: str
    source: str
    length: float
    fingers: int


# DEVICES

def devices(path, cell=CELL):
    """Every transistor under cell, with its nets named as in cell. A net inside a subcircuit keeps its own name
    behind the instance's path. A transistor without l fails."""
    found = netlist.subcircuits(path)
    if cell.lower() not in found:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    out = []

    def walk(name, prefix, nets):
        for number, words in found[name][1]:
            if words[0][0].lower() != "x":
                continue
            nodes, rest = netlist.terminals(words)
            model = rest[0].lower()
            here = [nets.get(node.upper(), f"{prefix}{node}".upper()) for node in nodes]
            instance = f"{prefix}{words[0].lower()}"
            if model in MODELS:
                parameters = dict(word.lower().split("=", 1) for word in rest[1:] if "=" in word)
                length = netlist.value(parameters.get("l", ""))
                if length is None:
                    raise NetlistError(f"{path}:{number}: transistor {words[0]} has no length")
                fingers = int(netlist.value(parameters.get("ng", "1")) or 1)
                out.append(Device(instance, model, here[0], here[1], here[2], length, fingers))
            elif model in found:
                inner = found[model][0]
                if len(inner) != len(nodes):
                    raise NetlistError(f"{path}:{number}: {words[0]} has {len(nodes)} nodes for the {len(inner)} "
                                       f"ports of {model}")
                walk(model, f"{instance}.", dict(zip((port.upper() for port in inner), here)))

    walk(cell.lower(), "", {port.upper(): port.upper() for port in found[cell.lower()][0]})
    return out


def signature(device):
    """What tells a transistor's place in the circuit: its kind, length, gate net and the two nets of its channel,
    in either order, since the extraction may swap drain and source."""
    return (device.model, round(device.length * 1e9, 3), netlist.net(device.gate),
            frozenset((netlist.net(device.drain), netlist.net(device.source))))


def capacitor(device):
    """A gate capacitor of the decoupling array, with drain and source on one net, has no headroom to hold."""
    return netlist.net(device.drain) == netlist.net(device.source)


def transistors(path, cell=CELL):
    return [device for device in devices(path, cell) if not capacitor(device)]


def role_name(device, cell_ports):
    """The instance name without its x and a repeat's _N, and the drain port where the cell holds more than one
    transistor (the mirror's ref and out)."""
    top = device.path.split(".")[0]
    name = re.sub(r"_\d+$", "", top[1:] if top.startswith("x") else top)
    return f"{name}_{cell_ports[device.path]}" if device.path in cell_ports else name


def roles(schematic, cell=CELL):
    """{signature: (role, fingers)} from the schematic. Two roles with one signature fail, since the extraction
    could not tell them apart."""
    found = netlist.subcircuits(schematic)
    listed = transistors(schematic, cell)
    # The drain port of each transistor in a cell with more than one
    cell_ports = {}
    for _, words in found[cell.lower()][1]:
        model = netlist.terminals(words)[1][0].lower() if words[0][0].lower() == "x" else ""
        if model in found:
            mos = [w for _, w in found[model][1] if w[0][0].lower() == "x" and netlist.terminals(w)[1][0].lower() in MODELS]
            if len(mos) > 1:
                for element in mos:
                    cell_ports[f"{words[0].lower()}.{element[0].lower()}"] = element[1].lower()
    table = {}
    for device in listed:
        key, name = signature(device), role_name(device, cell_ports)
        if key in table and table[key][0] != name:
            raise HeadroomError(f"{table[key][0]} and {name} sit on the same nets, so the extraction cannot tell them "
                                "apart")
        table[key] = (name, table.get(key, (name, 0))[1] + device.fingers)
    return table


def assign(table, extracted):
    """{role: [device, ...]} of the extracted transistors. A transistor that fits no role, or a role whose finger
    count differs from the schematic's, fails."""
    found = {name: [] for name, _ in table.values()}
    for device in extracted:
        key = signature(device)
        if key not in table:
            raise HeadroomError(f"the extracted {device.model} {device.path} on {device.drain} {device.gate} "
                                f"{device.source} fits no transistor of the schematic")
        found[table[key][0]].append(device)
    for name, fingers in table.values():
        counted = sum(device.fingers for device in found[name])
        if counted != fingers:
            raise HeadroomError(f"{name} has {counted} fingers in the extraction and {fingers} in the schematic")
    return found


# OPERATING POINT

def vector(device):
    return f"@n.xdut.{device.path}.n{device.model}"


def deck(header, netlist_path, placed):
    """The operating point of the LNA in the rf bench's fixture, with Vds and Vdsat of every transistor printed."""
    lines = ["LNA operating point for the headroom of each transistor", f'.include "{header}"',
             f'.include "{netlist_path}"', FIXTURE.format(vdd="{vdd}"), ".control", "op"]
    for index, device in enumerate(placed):
        lines += [f"let d{index}_vds = {vector(device)}[vds]", f"let d{index}_vdss = {vector(device)}[vdss]",
                  f"print d{index}_vds", f"print d{index}_vdss"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_log(text, count):
    """[(Vds, Vdsat)] of the count transistors from what ngspice printed. A value missing, printed twice or not a
    finite number fails, as an operating point that did not converge leaves them out."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, word = match.groups()
        if name in values:
            raise HeadroomError(f"{name} was printed twice")
        try:
            values[name] = float(word)
        except ValueError:
            raise HeadroomError(f"{name} = {word!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise HeadroomError(f"{name} = {word} is not finite")
    missing = [f"d{index}_{part}" for index in range(count) for part in ("vds", "vdss")
               if f"d{index}_{part}" not in values]
    if missing:
        raise HeadroomError(f"no operating point for {len(missing) // 2 or 1} transistors ({missing[0]} and on)")
    return [(values[f"d{index}_vds"], values[f"d{index}_vdss"]) for index in range(count)]


# HEADROOM

def headroom(vds, vdsat):
    """Vds less Vdsat, in volts. A p-channel device and a finger with drain and source swapped give both with
    the same sign, so their sizes are taken."""
    return abs(vds) - abs(vdsat)


def least(values):
    """(name, value) of the smallest value, the first name in order on a tie. Nothing to choose from fails."""
    if not values:
        raise HeadroomError("no headroom to take the least of")
    name = min(values, key=lambda key: (values[key], list(values).index(key)))
    return name, values[name]


def by_role(placed_roles, points):
    """{role: least headroom over its fingers}, in volts, from the devices in the order of points."""
    figures = {}
    for role, placed in placed_roles.items():
        figures[role] = least({device.path: headroom(*points[device]) for device in placed})[1]
    return figures


def measure(schematic, netlist_path, header, folder):
    extracted = transistors(netlist_path)
    placed = assign(roles(schematic), extracted)
    order = [device for role in placed for device in placed[role]]
    folder = Path(folder)
    (folder / "headroom.sp").write_text(deck(Path(header).resolve(), Path(netlist_path).resolve(), order))
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise HeadroomError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", "headroom.sp"], cwd=folder, stdin=subprocess.DEVNULL, text=True,
                            capture_output=True, env=dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1"), timeout=600)
    (folder / "headroom.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise HeadroomError(f"ngspice exited {result.returncode}, see {folder / 'headroom.log'}")
    points = dict(zip(order, read_log(result.stdout, len(order))))
    return {role: value for role, value in by_role(placed, points).items() if role not in START_UP}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints each transistor's least Vds - Vdsat over its fingers in mV, "
                                                 "and the least of all, at the LNA's operating point.")
    parser.add_argument("schematic", help="the LNA's schematic netlist, which names the transistors")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.netlist or not args.header:
        print("headroom: give --netlist and --header, or run under signoff", file=sys.stderr)
        return 2
    try:
        figures = measure(args.schematic, args.netlist, args.header, args.folder)
        name, value = least(figures)
    except (HeadroomError, NetlistError, subprocess.TimeoutExpired) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for role, volts in figures.items():
        print(f"{role}_mv = {volts * 1e3:.4g}")
    print(f"least_mv = {value * 1e3:.4g}")
    print(f"* least headroom: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
