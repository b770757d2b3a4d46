# ----------------------------------------------------------------------------
# kit.py    PDK paths, layers, rules and PCells
# ----------------------------------------------------------------------------

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class KitError(RuntimeError):
    pass


# ============================================================================
# Paths
# ============================================================================

def kit_root(kit=None):
    # The shell's PDK often names another kit on this machine, so it is not read here.
    kit = kit or KIT
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported, only {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit '{kit}' not found under PDK_ROOT ({root})")
    return path


def klayout_path(kit=None):
    return kit_root(kit) / "libs.tech" / "klayout"


def layer_file(kit=None):
    return klayout_path(kit) / "tech" / f"{TECHNOLOGY}.lyp"


def tech_file(kit=None):
    return klayout_path(kit) / "python" / "sg13g2_pycell_lib" / f"{TECHNOLOGY}_tech.json"


def spiceinit(kit=None):
    return kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"


def model_file(name, kit=None):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models" / name


def model_section(name, section, kit=None):
    """The text of one .LIB section of a kit model library."""
    path = model_file(name, kit)
    if not path.is_file():
        raise KitError(f"model file missing: {path}")
    match = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", path.read_text(),
                      re.M | re.S | re.I)
    if not match:
        raise KitError(f"{path}: no section {section}")
    return match.group(1)


# ============================================================================
# Layers and rules
# ============================================================================

@lru_cache(maxsize=None)
def layers(kit=None):
    """Layer name (Metal1.drawing) to (layer, datatype), from the kit's .lyp."""
    path = layer_file(kit)
    if not path.is_file():
        raise KitError(f"layer file missing: {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"layer file unreadable: {path}: {error}") from error
    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        numbers = source.split("@")[0].split("/")
        if name and len(numbers) == 2 and all(number.strip().isdigit() for number in numbers):
            table[name] = (int(numbers[0]), int(numbers[1]))
    if not table:
        raise KitError(f"no layers read from {path}")
    return table


def layer(name, kit=None):
    table = layers(kit)
    if name not in table:
        raise KitError(f"layer '{name}' is not in the kit's layer file")
    return table[name]


@lru_cache(maxsize=None)
def rules(kit=None):
    """Design rule values in um, from the kit's PCell technology file."""
    path = tech_file(kit)
    if not path.is_file():
        raise KitError(f"technology file missing: {path}")
    try:
        return dict(json.loads(path.read_text())["techParams"])
    except (ValueError, KeyError) as error:
        raise KitError(f"technology file unreadable: {path}: {error}") from error


def rule(name, kit=None):
    table = rules(kit)
    if name not in table:
        raise KitError(f"rule '{name}' is not in the kit's technology file")
    try:
        return float(table[name])
    except (TypeError, ValueError) as error:
        raise KitError(f"rule '{name}' is not a number: {table[name]!r}") from error


def length(name, kit=None):
    """A device limit written with a micron suffix (nmos_minW = 0.15u), in um."""
    table = rules(kit)
    if name not in table:
        raise KitError(f"limit '{name}' is not in the kit's technology file")
    text = str(table[name]).strip()
    number = text[:-1] if text.endswith("u") else text
    try:
        return float(number)
    except ValueError as error:
        raise KitError(f"limit '{name}' is not a length in um: {text!r}") from error


# ============================================================================
# PCells
# ============================================================================

def pcell(layout, name, **params):
    """A kit PCell variant in layout; every parameter goes in as a string."""
    import klayout.db as kdb

    library = kdb.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise KitError(f"PCell library {PCELL_LIBRARY} not loaded; run under klayout with "
                       f"KLAYOUT_PATH={klayout_path()}")
    if library.layout().pcell_declaration(name) is None:
        raise KitError(f"PCell '{name}' is not in {PCELL_LIBRARY}")
    cell = layout.create_cell(name, PCELL_LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise KitError(f"PCell '{name}' could not be created with {params}")
    return cell


def klayout_environment(kit=None):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(klayout_path(kit))
    environment["PDK"] = kit or KIT
    return environment
