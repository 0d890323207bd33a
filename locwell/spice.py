import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from locwell import tech
from locwell.magic import pdk_root

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

ONE_THREAD = "set num_threads=1\n"

# Model sections of the kit at its typical corner
TYPICAL = {"cornerMOSlv.lib": "mos_tt", "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ"}


class SpiceError(RuntimeError):
    pass


def model_lines(sections=TYPICAL, kit=tech.KIT):
    folder = pdk_root() / kit / "libs.tech" / "ngspice" / "models"
    lines = []
    for library, section in sections.items():
        if not (folder / library).is_file():
            raise SpiceError(f"no model library {library} for kit {kit!r} in {folder}")
        lines.append(f".lib {folder / library} {section}")
    return "\n".join(lines)


def read_printed(text, names):
    """The values that ngspice printed as 'name = number' for each of names; a name not printed, printed twice
    or printed as something other than a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise SpiceError(f"{name} was printed twice")
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"{name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{name} = {word} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def write_spiceinit(folder, kit=tech.KIT):
    """The kit's .spiceinit in folder, behind a line that holds ngspice to one thread. ngspice runs two threads
    whatever OMP_NUM_THREADS says, and two runs side by side on two cores then wait on each other's spinning
    threads, which made each twenty times slower."""
    spiceinit = pdk_root() / kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"no .spiceinit for kit {kit!r} at {spiceinit}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ONE_THREAD + spiceinit.read_text())
    return folder / ".spiceinit"


def run(deck, folder, names, kit=tech.KIT, timeout=300):
    """Runs deck in batch ngspice in its own folder with the kit's .spiceinit and one thread."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    write_spiceinit(folder, kit)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=timeout)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}, see {folder / 'ngspice.out'}")
    return read_printed(result.stdout, names)
