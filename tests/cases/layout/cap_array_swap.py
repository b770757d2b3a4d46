# ----------------------------------------------------------------------------
# cap_array_swap.py    capacitor array with two neighbouring units swapped
# ----------------------------------------------------------------------------

# Run from the project root under the kit's KLayout:
#   klayout -zz -r tests/cases/layout/cap_array_swap.py -rd case=tests/cases/furl_cap_array.json
#           -rd out=OUT.gds -rd row=0 -rd column=0
# The unit at (row, column) of the active plan trades places with the one on
# its right, so both groups lose their centroid by half a column pitch.

import json
import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as kdb  # noqa: E402

from furl import kit, spice  # noqa: E402
from furl.layout import cap_array  # noqa: E402


def build(case_path, out_path, row, column):
    with open(case_path) as handle:
        case = json.load(handle)
    name = case["cell"]
    subcircuit = spice.read(case.get("netlist", f"cells/{name}.spice"), name)

    found, grid = cap_array.arrangement(case, subcircuit)
    line = grid[row]
    if line[column] == line[column + 1]:
        raise ValueError(f"row {row} holds {line[column]} at columns {column} and {column + 1}")
    line[column], line[column + 1] = line[column + 1], line[column]

    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    top = layout.create_cell(name)
    cap_array.layout_array(top, case, subcircuit, found, grid)
    layout.write(out_path)
    print(f"{name}: {out_path} with {line[column + 1]} and {line[column]} swapped in row {row}")


try:
    build(case, out, int(row), int(column))  # noqa: F821  (set by klayout -rd)
except Exception as error:  # klayout -r would otherwise exit 0
    print(f"cap_array_swap.py: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
