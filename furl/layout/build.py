# ----------------------------------------------------------------------------
# build.py    draws one test case into a GDS
# ----------------------------------------------------------------------------

# Run from the project root under the kit's KLayout:
#   klayout -zz -r furl/layout/build.py -rd case=tests/cases/NAME.json -rd out=build/gds/NAME.gds

import importlib
import json
import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as kdb  # noqa: E402

from furl import kit, spice  # noqa: E402


def build(case_path, out_path):
    if not os.path.isfile(case_path):
        raise ValueError(f"case file missing: {case_path}")
    try:
        with open(case_path) as handle:
            case = json.load(handle)
    except ValueError as error:
        raise ValueError(f"case file garbled: {case_path}: {error}") from error
    if not isinstance(case, dict) or not isinstance(case.get("cell"), str):
        raise ValueError(f"case file {case_path} names no cell")
    name = case["cell"]
    generator = importlib.import_module(case["generator"])
    subcircuit = spice.read(case.get("netlist", f"cells/{name}.spice"), name)

    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    top = layout.create_cell(name)
    generator.draw(top, case, subcircuit)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)
    print(f"{name}: {out_path} ({top.dbbox().width():.2f} x {top.dbbox().height():.2f} um)")


try:
    build(case, out)  # noqa: F821  (set by klayout -rd)
except Exception as error:  # klayout -r would otherwise exit 0
    print(f"build.py: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
