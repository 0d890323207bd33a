import csv
import math
import tomllib
from pathlib import Path

from locwell.magic import ROOT

LIMITS = ROOT / "signoff" / "lna.limits.toml"


class ValuesError(RuntimeError):
    pass


# READING

def read_values(path):
    """{(row, where): value} from a values.csv that signoff run or signoff sim wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"no values file at {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValuesError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, 2):
            key = (record["row"], record["where"])
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}:{number}: {record['row']} at {record['where']} is "
                                      f"{record['value']!r}, not a number") from None
            if not math.isfinite(value):
                raise ValuesError(f"{path}:{number}: {record['row']} at {record['where']} is {value}")
            if key in values:
                raise ValuesError(f"{path}:{number}: {record['row']} at {record['where']} appears twice")
            values[key] = value
    if not values:
        raise ValuesError(f"{path} holds no values")
    return values


def read_limits(path=LIMITS):
    """The rows and the corner names of a limits file. A missing file, or one without rows or corners, fails."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValuesError(f"{path}: {error}") from None
    if not data.get("spec") or not data.get("corner"):
        raise ValuesError(f"{path} has no [[spec]] rows or no [[corner]] entries")
    return data["spec"], [corner["name"] for corner in data["corner"]]


# JUDGING

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def meets(spec, found):
    """Whether every value holds the row's limits; a yield row is a mean and holds as one."""
    return all(("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
               for value in found)


def marked(value, spec, digits=4):
    """value for a report's table, in bold where it misses the row's limits. A NaN misses."""
    text = f"{value:.{digits}g}"
    return text if meets(spec, [value]) else f"**{text}**"
