import re
from pathlib import Path

from locwell import spice
from locwell.magic import ROOT

BENCHES = ROOT / "benches"


def included(path):
    """The deck's text with each .include of a file beside it written out, as signoff reads it."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and (path.parent / match.group(1)).is_file():
            lines.append(included(path.parent / match.group(1)).rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def deck(name, cells, temp=27, vdd=1.2, models="", path=None):
    """benches/NAME.sp, or the deck at path, laid out as signoff runs it: the bench's title line, then the models,
    the temperature, the supply and the cells that stand for the DUT, then the rest of the bench."""
    path = Path(path) if path else BENCHES / f"{name}.sp"
    if not path.is_file():
        raise spice.SpiceError(f"no bench {path}")
    title, _, body = included(path).partition("\n")
    header = [models, f".temp {temp}", f".param vdd={vdd}", cells]
    return "\n".join([title] + [part.rstrip("\n") for part in header if part] + [body])


def run(name, cells, folder, names=(), **conditions):
    """Runs the bench outside signoff in its own folder and returns the figures in names that the deck prints."""
    return spice.run(deck(name, cells, **conditions), Path(folder), list(names))
