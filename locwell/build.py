import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2

from locwell.magic import BUILD
from locwell.primitives import catalog

TEMPLATES = Path(__file__).resolve().parent / "templates"


class SchematicError(RuntimeError):
    pass


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def schematic(cell, extracted=False):
    """The cell's schematic from its template. With extracted, a primitive that Magic extracts finger by finger
    gives its devices in that form, for simulations that stand in for the extracted netlist."""
    name = getattr(cell, "name", repr(cell))
    template = getattr(cell, "template", None)
    if not template or not hasattr(cell, "schematic_values"):
        raise SchematicError(f"{name}: the primitive gives no schematic template and values")
    values = cell.schematic_values()
    if extracted and hasattr(cell, "extracted_values"):
        values["extracted"] = cell.extracted_values()
    try:
        return environment().get_template(template).render(**values)
    except jinja2.TemplateNotFound:
        raise SchematicError(f"{name}: no schematic template {template!r} in {TEMPLATES}") from None
    except jinja2.UndefinedError as error:
        raise SchematicError(f"{name}: template {template!r} needs a value the primitive does not give ({error})") from None


def build_one(cell, build=BUILD):
    spice = Path(build) / "spice" / f"{cell.name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(schematic(cell))
    gds = cell.draw().build(build)
    return cell.name, gds


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Builds the SPICE schematic and the layout of each primitive cell.")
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
