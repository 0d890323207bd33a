"""Builds every primitive: its SPICE schematic from a template and its layout through Magic."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2

from locwell.magic import BUILD
from locwell.primitives import catalog
from locwell.primitives.guard_ring import GuardRing

TEMPLATES = Path(__file__).resolve().parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def schematic(cell):
    transistor = cell.inner if isinstance(cell, GuardRing) else cell
    template = "guard_ring.spice.j2" if isinstance(cell, GuardRing) else "rf_transistor.spice.j2"
    values = dict(
        name=cell.name,
        ports=cell.ports,
        bulk=cell.ports[3],
        device=cell.device,
        fingers=transistor.fingers,
        finger_um=f"{transistor.width / 1000:g}",
        width_um=f"{transistor.width * transistor.fingers / 1000:g}",
        length_um=f"{transistor.length / 1000:g}",
        supply=getattr(cell, "supply", ""),
    )
    return environment().get_template(template).render(**values)


def build_one(cell, build=BUILD):
    spice = Path(build) / "spice" / f"{cell.name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(schematic(cell))
    gds = cell.draw().build(build)
    return cell.name, gds


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("cells", nargs="*", help="cell names (default: all)")
    args = parser.parse_args(argv)
    chosen = catalog.cells()
    if args.cells:
        known = {cell.name: cell for cell in chosen}
        missing = [name for name in args.cells if name not in known]
        if missing:
            parser.error(f"unknown cells: {' '.join(missing)}")
        chosen = [known[name] for name in args.cells]
    with ProcessPoolExecutor(max_workers=min(workers(), len(chosen))) as pool:
        results = list(pool.map(build_one, chosen, [args.build] * len(chosen)))
    for name, gds in results:
        print(f"{name}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
