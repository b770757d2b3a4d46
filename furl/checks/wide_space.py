# ----------------------------------------------------------------------------
# wide_space.py    wide-line metal spacing of built cells
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from furl import kit
from furl.checks import run_cases
from furl.checks.structure import (GDS, StructureError, case_arguments, layout_cases, load_case,
                                   read_layout)

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


@dataclass(frozen=True)
class Rule:
    name: str
    metal: str
    key: str

    @property
    def space(self):
        return kit.rule(self.key)

    @property
    def width(self):
        return kit.rule(f"{self.key}_w")

    @property
    def run(self):
        return kit.rule(f"{self.key}_cr")


@dataclass(frozen=True)
class Marker:
    rule: str
    space: float
    run: float
    x: float
    y: float

    def label(self, limit):
        return (f"{self.rule}: space {self.space:g} um under {limit:g} um beside a wide "
                f"line, over a run of {self.run:g} um, at ({self.x:g}, {self.y:g})")


def rules():
    found = []
    for metal in METALS:
        number = metal[-1]
        key = "M1" if number == "1" else "Mn"
        found += [Rule(f"M{number}.e", metal, f"{key}_e"), Rule(f"M{number}.f", metal, f"{key}_f")]
    return found


# ============================================================================
# Check
# ============================================================================

def overlap(first, second):
    """Common length of two edges along the axis that they share."""
    if first.dy() == 0 and second.dy() == 0:
        low = max(min(first.p1.x, first.p2.x), min(second.p1.x, second.p2.x))
        high = min(max(first.p1.x, first.p2.x), max(second.p1.x, second.p2.x))
        return max(high - low, 0)
    if first.dx() == 0 and second.dx() == 0:
        low = max(min(first.p1.y, first.p2.y), min(second.p1.y, second.p2.y))
        high = min(max(first.p1.y, first.p2.y), max(second.p1.y, second.p2.y))
        return max(high - low, 0)
    return min(first.length(), second.length())


def markers(layout, top, rule):
    """Pairs of lines closer than the rule's space where one is wider than its width.

    The check runs unshielded. Shielded, as in the kit's deck, two wide lines
    shield each other's pair and only a narrow line beside a wide one is found.
    """
    dbu = layout.dbu
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer(f"{rule.metal}.drawing"))))
    metal.merge()
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, kdb.Metrics.Euclidian,
                                   None, round(rule.run / dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        if (box.left, box.bottom, box.right, box.top) in found:
            continue
        found[box.left, box.bottom, box.right, box.top] = Marker(
            rule.name, round(pair.distance() * dbu, 4), round(overlap(pair.first, pair.second) * dbu, 4),
            round(box.center().x * dbu, 4), round(box.center().y * dbu, 4))
    return sorted(found.values(), key=lambda marker: (marker.x, marker.y))


def check_layout(layout, top):
    misses = []
    for rule in rules():
        misses += [marker.label(rule.space) for marker in markers(layout, top, rule)]
    return misses


def check_cell(case_path, gds_folder=GDS):
    """The misses of one test case's cell; raises when the check cannot run."""
    cell = load_case(case_path)["cell"]
    layout, top = read_layout(Path(gds_folder) / f"{cell}.gds", cell)
    return cell, check_layout(layout, top)


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    arguments = case_arguments("wide_space", "Wide-line metal spacing of built cells.", argv)

    names = ", ".join(rule.name for rule in rules())
    return run_cases("wide-space", arguments.cases or layout_cases(),
                     lambda path: check_cell(path, arguments.gds) + (names,),
                     (StructureError, kit.KitError))


if __name__ == "__main__":
    sys.exit(main())
