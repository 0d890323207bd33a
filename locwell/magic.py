import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from locwell import tech

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class LayoutError(ValueError):
    pass


class MagicError(RuntimeError):
    pass


def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        raise MagicError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def magic_rc(kit=tech.KIT):
    rc = pdk_root() / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rc.is_file():
        raise MagicError(f"no Magic rc file for kit {kit!r} at {rc}")
    return rc


def check_count(what, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise LayoutError(f"{what} must be a positive integer, not {value!r}")


def check_nm(what, value):
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"{what} {value!r} is not a whole number of nm")
    if value % tech.GRID:
        raise LayoutError(f"{what} {value} nm is off the {tech.GRID} nm grid")


def um(value):
    return f"{value / 1000:.3f}um"


@dataclass
class Box:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    def moved(self, dx, dy):
        return Box(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


@dataclass
class Label:
    text: str
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    port: bool = True


@dataclass
class Cell:
    name: str
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    gds_boxes: list = field(default_factory=list)

    # DRAWING

    def paint(self, layer, x1, y1, x2, y2):
        if layer not in tech.LAYERS:
            raise LayoutError(f"{self.name}: unknown layer {layer!r}")
        self.boxes.append(self._box(layer, x1, y1, x2, y2))
        return self.boxes[-1]

    def gds_paint(self, layer, x1, y1, x2, y2):
        """A box on a GDS layer that Magic does not write, added to the GDS after Magic."""
        if layer not in tech.GDS_EXTRA:
            raise LayoutError(f"{self.name}: {layer!r} is not a layer added after Magic")
        self.gds_boxes.append(self._box(layer, x1, y1, x2, y2))
        return self.gds_boxes[-1]

    def _box(self, layer, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if not isinstance(value, int) or isinstance(value, bool):
                raise LayoutError(f"{self.name}: coordinate {value!r} on {layer} is not a whole number of nm")
            if value % tech.GRID:
                raise LayoutError(f"{self.name}: coordinate {value} nm on {layer} is off the {tech.GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.name}: box on {layer} has zero or negative size ({x1},{y1})-({x2},{y2})")
        return Box(layer, x1, y1, x2, y2)

    def label(self, text, layer, x1, y1, x2, y2, port=True):
        if layer not in tech.METALS:
            raise LayoutError(f"{self.name}: label {text!r} must sit on metal, not {layer!r}")
        if port and text in self.ports():
            raise LayoutError(f"{self.name}: port {text!r} labelled twice")
        if not any(b.layer == layer and b.x1 <= x1 and b.y1 <= y1 and b.x2 >= x2 and b.y2 >= y2
                   for b in self.boxes):
            raise LayoutError(f"{self.name}: label {text!r} is not on drawn {layer}")
        self.labels.append(Label(text, layer, x1, y1, x2, y2, port))

    def place(self, other, dx=0, dy=0, ports=True):
        """Copies another cell's shapes, flat, moved by (dx, dy)."""
        for box in other.boxes:
            self.paint(box.layer, box.x1 + dx, box.y1 + dy, box.x2 + dx, box.y2 + dy)
        for box in other.gds_boxes:
            self.gds_paint(box.layer, box.x1 + dx, box.y1 + dy, box.x2 + dx, box.y2 + dy)
        if ports:
            for lab in other.labels:
                self.label(lab.text, lab.layer, lab.x1 + dx, lab.y1 + dy, lab.x2 + dx, lab.y2 + dy, lab.port)

    def ports(self):
        return [lab.text for lab in self.labels if lab.port]

    def bbox(self, layers=None):
        chosen = [b for b in self.boxes if layers is None or b.layer in layers]
        if not chosen:
            raise LayoutError(f"{self.name}: nothing drawn")
        return (min(b.x1 for b in chosen), min(b.y1 for b in chosen),
                max(b.x2 for b in chosen), max(b.y2 for b in chosen))

    # OUTPUT

    def script(self, mag_path, gds_path):
        lines = ["drc off", "snap internal", f"load {self.name} -silent", "select top cell"]
        for box in self.boxes:
            lines.append(f"box {um(box.x1)} {um(box.y1)} {um(box.x2)} {um(box.y2)}")
            lines.append(f"paint {box.layer}")
        index = 0
        for lab in self.labels:
            lines.append(f"box {um(lab.x1)} {um(lab.y1)} {um(lab.x2)} {um(lab.y2)}")
            lines.append(f"label {lab.text} c {lab.layer}")
            if lab.port:
                index += 1
                lines.append(f"port make {index}")
        lines += [
            "select top cell",
            f"gds write {gds_path}",
            f"save {mag_path}",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"

    def build(self, build=BUILD, kit=tech.KIT):
        if not self.boxes:
            raise LayoutError(f"{self.name}: nothing drawn")
        magic = shutil.which("magic")
        if magic is None:
            raise MagicError("magic is not on PATH")
        rc = magic_rc(kit)
        run = Path(build) / "runs" / "magic" / self.name
        mag_dir = Path(build) / "mag"
        gds_dir = Path(build) / "gds"
        for folder in (run, mag_dir, gds_dir):
            folder.mkdir(parents=True, exist_ok=True)
        mag = (mag_dir / f"{self.name}.mag").resolve()
        gds = (gds_dir / f"{self.name}.gds").resolve()
        for old in (mag, gds):
            old.unlink(missing_ok=True)
        script = run / "draw.tcl"
        script.write_text(self.script(mag.with_suffix(""), gds))
        with open(run / "magic.out", "w") as log:
            result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                                    cwd=run, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=600)
        if result.returncode != 0:
            raise MagicError(f"{self.name}: magic exited {result.returncode}, see {run / 'magic.out'}")
        if not gds.is_file() or gds.stat().st_size == 0:
            raise MagicError(f"{self.name}: magic wrote no GDS, see {run / 'magic.out'}")
        if not mag.is_file():
            raise MagicError(f"{self.name}: magic wrote no .mag, see {run / 'magic.out'}")
        if self.gds_boxes:
            self.add_gds_boxes(gds)
        return gds

    def add_gds_boxes(self, gds):
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.cell(self.name)
        if top is None:
            raise MagicError(f"{self.name}: the GDS from magic has no cell {self.name!r}")
        scale = round(0.001 / layout.dbu)
        if scale < 1 or abs(scale * layout.dbu - 0.001) > 1e-12:
            raise MagicError(f"{self.name}: the GDS unit {layout.dbu} um is not a whole part of 1 nm")
        for box in self.gds_boxes:
            index = layout.layer(*tech.GDS_EXTRA[box.layer])
            top.shapes(index).insert(db.Box(box.x1 * scale, box.y1 * scale, box.x2 * scale, box.y2 * scale))
        layout.write(str(gds))
