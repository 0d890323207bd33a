import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# The kit's own layer table, read at run time by the project's checks, which run under the machine's python3 and
# keep to klayout and the standard library.

KIT = "ihp-sg13g2"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"


class CheckError(Exception):
    pass


def kit_folder(pdk_root=None):
    """The kit's folder under pdk_root, or under $PDK_ROOT when none is given. Neither fails."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set and no kits' folder was given")
    return Path(root) / KIT


def layer_table(wanted, pdk_root=None):
    """GDS layer and datatype of each layer purpose of the kit, such as "Metal1.text", from its KLayout layer
    properties. Every name in wanted must be there."""
    path = kit_folder(pdk_root) / LAYER_TABLE
    if not path.is_file():
        raise CheckError(f"no layer table at {path}")
    table = {}
    try:
        for properties in ElementTree.parse(path).iter("properties"):
            name, source = properties.findtext("name"), properties.findtext("source")
            if name and source and "/" in source:
                layer, datatype = source.split("@")[0].split("/")
                table[name] = (int(layer), int(datatype))
    except (ElementTree.ParseError, ValueError) as error:
        raise CheckError(f"{path} cannot be read: {error}") from None
    missing = [name for name in wanted if name not in table]
    if missing:
        raise CheckError(f"{path} has no layer {', '.join(missing)}")
    return table
