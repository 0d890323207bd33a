from pathlib import Path

from locwell import spice
from locwell.magic import ROOT

BENCHES = ROOT / "benches"


def deck(name, cells, temp=27, vdd=1.2, models="", path=None):
    """benches/NAME.sp, or the deck at path, laid out as signoff runs it: the bench's title line, then the models,
    the temperature, the supply and the cells that stand for the DUT, then the rest of the bench."""
    path = Path(path) if path else BENCHES / f"{name}.sp"
    if not path.is_file():
        raise spice.SpiceError(f"no bench {path}")
    title, _, body = path.read_text().partition("\n")
    header = [models, f".temp {temp}", f".param vdd={vdd}", cells]
    return "\n".join([title] + [part.rstrip("\n") for part in header if part] + [body])


def run(name, cells, folder, names=(), **conditions):
    """Runs the bench outside signoff in its own folder and returns the figures in names that the deck prints."""
    return spice.run(deck(name, cells, **conditions), Path(folder), list(names))
