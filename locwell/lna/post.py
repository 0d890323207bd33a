import math
import os
import sys
from pathlib import Path

from locwell.lna.figures import FigureError

# Shared by the post scripts, which signoff runs with the python3 on the path, so this module keeps to the
# standard library.


def read_table(path, columns):
    """The vectors of a wrdata file written with wr_singlescale and wr_vecnames. columns gives each vector's name
    and whether it is complex, which takes two columns under one name. A name of None takes any word, for the scale
    of an operating point, which ngspice takes from one of the nodes. A missing file, another header, a short or
    garbled row, a value that is not finite or an empty table fails."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    header = []
    for name, is_complex in columns:
        header += [name] * (2 if is_complex else 1)
    found = lines[0].split() if lines else []
    if len(found) != len(header) or any(name not in (word, None) for word, name in zip(found, header)):
        raise FigureError(f"{path.name} does not start with the header {' '.join(map(str, header))}")
    table = {name: [] for name, _ in columns}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise FigureError(f"{path.name} line {number} has {len(words)} columns, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path.name} line {number} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path.name} line {number} holds a value that is not finite")
        position = 0
        for name, is_complex in columns:
            if is_complex:
                table[name].append(complex(values[position], values[position + 1]))
                position += 2
            else:
                table[name].append(values[position])
                position += 1
    if not any(table.values()):
        raise FigureError(f"{path.name} holds no rows")
    return table


def run(program, figures, printed, argv=None):
    """A post script's command line: the figures of the run folder, given or in SIGNOFF_DIR, printed as signoff reads
    them. A run whose figures cannot be read prints why and exits 1."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except FigureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name in printed:
        print(f"{name} = {found[name]:.6g}")
    return 0
