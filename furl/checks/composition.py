# ----------------------------------------------------------------------------
# composition.py    OTA cells made only of primitive instances
# ----------------------------------------------------------------------------

import argparse
import importlib
import sys
from pathlib import Path

from furl import schematic, spice

ROOT     = Path(__file__).resolve().parents[2]
CELLS    = ROOT / "cells"
OWNERS   = tuple(schematic.LEVELS)
KEYWORDS = ("x", "m", "c", "r")

# each generator's check of a case against a netlist, which draws nothing
CHECKS = {"furl_mirror_cascode": "devices", "furl_diffpair": "devices", "furl_switch": "devices",
          "furl_cap_array": "arrangement"}


class CompositionError(RuntimeError):
    pass


# ============================================================================
# Netlist
# ============================================================================

def statements(path):
    """Logical lines of a netlist, refused where one is neither a device nor a subcircuit bound."""
    try:
        lines = spice.logical_lines(Path(path).read_text())
    except (OSError, spice.NetlistError) as error:
        raise CompositionError(f"{path}: {error}") from error
    inside = False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside or word[0] not in KEYWORDS:
            raise CompositionError(f"{path}: unparsed line '{line}'")
    return lines


def primitive_of(model):
    """The primitive that a subcircuit name is, or is a variant of, else None."""
    if model in schematic.PRIMITIVES:
        return model
    head, separator, rest = model.partition(schematic.SEPARATOR)
    if separator and rest and head in schematic.PRIMITIVES:
        return head
    return None


# ============================================================================
# One cell
# ============================================================================

def validate(variant, subcircuit):
    """The primitive's generator, given the variant's case, accepts its devices."""
    module = importlib.import_module(schematic.PRIMITIVES[variant.primitive])
    check = getattr(module, CHECKS.get(variant.primitive, ""), None)
    if check is None:
        raise CompositionError(f"{subcircuit.name}: {module.__name__} has no check of a case")
    try:
        check(variant.case, subcircuit)
    except (ValueError, KeyError, spice.NetlistError) as error:
        raise CompositionError(f"{subcircuit.name}: {variant.primitive} cannot draw it: {error}") from error


def check_cell(path, name, known):
    """Every device of the cell sits in an instance of a primitive or of a drawable variant of one."""
    if not Path(path).is_file():
        raise CompositionError(f"netlist missing: {path}")
    statements(path)
    try:
        found = spice.subcircuits(path)
    except spice.NetlistError as error:
        raise CompositionError(str(error)) from error
    if name not in found:
        raise CompositionError(f"{path}: no subcircuit {name}")

    placed = {}
    for device in found[name].devices.values():
        primitive = primitive_of(device.model)
        if primitive is None:
            raise CompositionError(f"{name}: {device.name} ({device.model}) stands directly in the cell, "
                                   f"outside every primitive instance")
        placed.setdefault(device.model, []).append(device.name)
    if not placed:
        raise CompositionError(f"{name}: no primitive instance")

    for model in sorted(placed):
        if model in schematic.PRIMITIVES:
            continue
        if model not in found:
            raise CompositionError(f"{name}: variant {model} is placed but not defined in {path}")
        if model not in known:
            raise CompositionError(f"{name}: variant {model} is unknown to the schematic generator")
        for device in found[model].devices.values():
            if device.model in found or primitive_of(device.model):
                raise CompositionError(f"{model}: {device.name} places subcircuit {device.model}, "
                                       f"a variant holds kit devices only")
        validate(known[model], found[model])
    return placed


def check(paths=None, data=None):
    """Primitive instances of each OTA cell, by subcircuit."""
    data = data if data is not None else schematic.load()
    known = schematic.variants(data)
    paths = paths or [CELLS / f"{owner}.spice" for owner in OWNERS]
    return {Path(path).stem: check_cell(path, Path(path).stem, known) for path in paths}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furl.checks.composition",
                                     description="Fail on any OTA device outside a primitive instance.")
    parser.add_argument("netlists", nargs="*", type=Path)
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.netlists)
    except (CompositionError, schematic.SchematicError) as error:
        print(f"composition: FAILED {error}", file=sys.stderr)
        return 1
    for cell, placed in result.items():
        count = sum(len(names) for names in placed.values())
        print(f"{cell}: {count} primitive instances of {len(placed)} subcircuits")
        for model, names in sorted(placed.items()):
            print(f"  {model:44s} {' '.join(sorted(names))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
